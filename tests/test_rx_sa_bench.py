import numpy as np
import pytest

from benches import rx_sa

CASES = "tests/cases"


@pytest.fixture
def typical(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("PIRWAVE_CORNER", "tt")


def test_load_figures_from_a_log(typical):
    with open(f"{CASES}/rx_sa_load.log") as log:
        figures = rx_sa.load_figures(log.read())
    assert figures["sa_input_low_ff"] == pytest.approx(5.898, abs=1e-3)
    assert figures["sa_input_high_ff"] == pytest.approx(14.616, abs=1e-3)
    assert figures["sa_clock_pin_high_ff"] == pytest.approx(16.670, abs=1e-3)
    assert figures["sa_buffer_low_ff"] == pytest.approx(3.497, abs=1e-3)
    # 135.6 fC over two decisions from 1.2 V
    assert figures["sa_energy_fj"] == pytest.approx(81.364, abs=1e-3)
    assert figures["sa_clock_buffer_energy_fj"] == pytest.approx(61.669, abs=1e-3)


def test_load_figures_missing_or_wrong_sign_fail(typical):
    with open(f"{CASES}/rx_sa_load.log") as log:
        text = log.read()
    with pytest.raises(ValueError):
        rx_sa.load_figures(text.replace("q_buffer", "q_other"))
    with pytest.raises(ValueError):
        rx_sa.load_figures(text.replace("=  -1.35607e-13", "=  1.35607e-13"))
    with pytest.raises(ValueError):
        rx_sa.load_figures("")


def write_waves(folder, time, columns):
    data = np.column_stack([np.column_stack([time, c]) for c in columns])
    np.savetxt(folder / "waves.dat", data)


def clock(time, rise):
    return np.clip((time - rise) / 40e-12 + 0.5, 0, 1) * 1.2


def test_decisions_read_high_low_and_unresolved(typical, tmp_path):
    time = np.arange(0, 2.0e-9, 1e-12)
    pin = rx_sa.CLOCK + 50e-12
    high = np.where(time > pin + 100e-12, 1.2, 0.6)
    low = np.where(time > pin + 150e-12, 0.0, 0.6)
    stuck = np.full_like(time, 0.55)
    write_waves(tmp_path, time, [clock(time, pin), high, stuck, low])
    pins, (row,) = rx_sa.decisions(tmp_path, "round", ["a", "b", "c"], 1)
    assert pins[0] == pytest.approx(pin, abs=1e-13)
    assert list(row) == [1, -1, 0]
    assert (tmp_path / "round.dat").is_file()


def test_decisions_with_a_wrong_clock_or_a_short_run_fail(typical, tmp_path):
    time = np.arange(0, 2.0e-9, 1e-12)
    pin = rx_sa.CLOCK + 50e-12
    write_waves(tmp_path, time, [clock(time, pin), np.zeros_like(time)])
    with pytest.raises(ValueError):
        rx_sa.decisions(tmp_path, "twice", ["a"], 2)
    short = np.arange(0, pin + rx_sa.READ / 2, 1e-12)
    write_waves(tmp_path, short, [clock(short, pin), np.zeros_like(short)])
    with pytest.raises(ValueError):
        rx_sa.decisions(tmp_path, "short", ["a"], 1)
    late = pin + rx_sa.PIN + 10e-12
    write_waves(tmp_path, time, [clock(time, late), np.zeros_like(time)])
    with pytest.raises(ValueError):
        rx_sa.decisions(tmp_path, "late", ["a"], 1)


def test_decisions_without_a_waveform_fail(typical, tmp_path):
    with pytest.raises(FileNotFoundError):
        rx_sa.decisions(tmp_path, "none", ["a"], 1)


def test_junction_devices_of_the_cell():
    with open("cells/rx_sa.sp") as cell:
        devices = rx_sa.junction_devices(cell.read())
    assert devices == ["xibn", "xidn", "xtr", "xfin", "xtail", "xinp", "xinn", "xln", "xlp",
                       "xs1n", "xs2n", "xr1n", "xr2n"]


def test_junction_devices_without_the_cell_fail():
    with pytest.raises(ValueError):
        rx_sa.junction_devices(".subckt rx_sa_other a b\nX1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(ValueError):
        rx_sa.junction_devices(".subckt rx_sa a b\nX1 a b 0 0 sg13_lv_pmos w=1u l=0.13u\n.ends\n")


def triangle(time, middle, peak, width=40e-12):
    return peak * np.clip(1 - np.abs(time - middle) / (width / 2), 0, None)


def write_junction(folder, time, columns):
    path = folder / "junction_currents.dat"
    np.savetxt(path, np.column_stack([np.column_stack([time, c]) for c in columns]))
    return path


def junction_case(time):
    """vt, then ijs and ijd of devices a and b: 4 nA forward on a's source at the first decision,
    2 nA and 1 nA at the second, and 10 pA of reverse leakage on a's drain throughout."""
    first, second = rx_sa.CLOCK + 0.1e-9, rx_sa.CLOCK + rx_sa.PERIOD + 0.1e-9
    vt = -triangle(time, first, 0.312, 100e-12) - triangle(time, second, 0.305, 100e-12)
    return [vt, triangle(time, first, 4e-9) + triangle(time, second, 2e-9), np.full_like(time, -1e-11),
            triangle(time, second, 1e-9), np.zeros_like(time)]


def test_junction_figures_known_answer(typical, tmp_path):
    time = np.arange(0, rx_sa.JUNCTION_WINDOW[1] + 5e-12, 1e-12)
    path = write_junction(tmp_path, time, junction_case(time))
    figures = rx_sa.junction_figures(path, ["a", "b"])
    assert figures["vt_min_v"] == pytest.approx(-0.312, abs=1e-6)
    assert figures["junction_peak_ua"] == pytest.approx(0.004, rel=1e-3)
    # (2 + 1 nA) x 20 ps in the second decision's 2.5 ns period; the first decision and the leakage stay out
    assert figures["junction_mean_ua"] == pytest.approx(3e-9 * 20e-12 / 2.5e-9 * 1e6, rel=1e-3)


def test_junction_figures_missing_or_garbled_fail(typical, tmp_path):
    with pytest.raises(FileNotFoundError):
        rx_sa.junction_figures(tmp_path / "junction_currents.dat", ["a", "b"])
    time = np.arange(0, rx_sa.JUNCTION_WINDOW[1] + 5e-12, 1e-12)
    columns = junction_case(time)
    path = write_junction(tmp_path, time, columns[:-1])
    with pytest.raises(ValueError):
        rx_sa.junction_figures(path, ["a", "b"])
    columns[3][100] = np.nan
    path = write_junction(tmp_path, time, columns)
    with pytest.raises(ValueError):
        rx_sa.junction_figures(path, ["a", "b"])
    short = time[time < rx_sa.JUNCTION_WINDOW[1] - 0.5e-9]
    path = write_junction(tmp_path, short, junction_case(short))
    with pytest.raises(ValueError):
        rx_sa.junction_figures(path, ["a", "b"])
    path.write_text("0 0 0 0\nrx_sa junction\n")
    with pytest.raises(ValueError):
        rx_sa.junction_figures(path, ["a", "b"])


def test_junction_deck_saves_every_junction_and_swings_the_inputs(typical):
    deck = rx_sa.junction_deck(["xtr", "xfin"])
    for vector in ("@n.xsaj.xtr.nsg13_lv_nmos[ijs]", "@n.xsaj.xfin.nsg13_lv_nmos[ijd]"):
        assert deck.count(vector) == 2
    assert "Rnj nj innj 100" in deck
    assert "Vij ij 0 pwl(0 0.0000 2.1750e-09 0.0000 2.2150e-09 1.2000)" in deck
    assert "Vnj nj 0 pwl(0 1.2000 2.1750e-09 1.2000 2.2150e-09 0.0000)" in deck
