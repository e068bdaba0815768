import numpy as np
import pytest

from pirwave import deskew

TRIM_STEP = 25.0


def ladder(bases):
    """Delays of four phases starting at BASES, each with 32 trim steps of TRIM_STEP."""
    return np.array([[b + TRIM_STEP * t for t in range(32)] for b in bases])


def test_gap_free_ladder():
    table = ladder([0, 640, 1280, 1920])
    found = deskew.figures(table)
    reset = 640 + 16 * TRIM_STEP
    assert found["range_early_ps"] == pytest.approx(reset)
    assert found["range_late_ps"] == pytest.approx(1920 + 31 * TRIM_STEP - reset)
    assert found["max_step_ps"] == pytest.approx(TRIM_STEP)


def test_trim_span_and_step():
    found = deskew.trim_figures(ladder([0, 640, 1280, 1920]))
    assert found["trim_span_ps"] == pytest.approx(31 * TRIM_STEP)
    assert found["trim_step_ps"] == pytest.approx(TRIM_STEP)
    assert found["trim_step_min_ps"] == pytest.approx(TRIM_STEP)


def gapped(early, late):
    """Phase 0 ends EARLY ps below phase 1, phase 3 starts LATE ps above phase 2's top."""
    span = 31 * TRIM_STEP
    bases = [-(span + early), 0.0, 640.0, 0.0]
    bases[3] = bases[2] + span + late
    return ladder(bases)


def test_gap_on_the_early_side():
    found = deskew.figures(gapped(60, 10))
    assert found["range_early_ps"] == pytest.approx(16 * TRIM_STEP)
    assert found["range_late_ps"] == pytest.approx(640 + 31 * TRIM_STEP + 10 + 31 * TRIM_STEP - 16 * TRIM_STEP)
    assert found["max_step_ps"] == pytest.approx(60)


def test_gap_on_the_late_side():
    found = deskew.figures(gapped(10, 60))
    assert found["range_early_ps"] == pytest.approx(16 * TRIM_STEP + 10 + 31 * TRIM_STEP)
    assert found["range_late_ps"] == pytest.approx(640 + 31 * TRIM_STEP - 16 * TRIM_STEP)
    assert found["max_step_ps"] == pytest.approx(60)


@pytest.mark.parametrize("early, late", [(45, 60), (60, 45)])
def test_largest_gap_wins_in_either_order(early, late):
    found = deskew.figures(gapped(early, late))
    assert found["max_step_ps"] == pytest.approx(60)
    assert found["range_early_ps"] == pytest.approx(16 * TRIM_STEP)


def test_missing_code_fails():
    table = ladder([0, 640, 1280, 1920]).ravel()[:-1]
    with pytest.raises(ValueError):
        deskew.figures(table)


def test_garbled_delay_fails():
    table = ladder([0, 640, 1280, 1920])
    table[2, 7] = np.nan
    with pytest.raises(ValueError):
        deskew.figures(table)
    with pytest.raises(ValueError):
        deskew.figures([["x"] * 32] * 4)


VDD = 1.2


def ramp_wave(fall, period=2.5e-9, cycles=3, step=1e-12, cut=None):
    """Driver square wave and a node that falls linearly over FALL from each driver edge, then rises at the next fall.

    With CUT, the node is pulled back up after CUT seconds of its fall.
    """
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    driver = np.where(phase < period / 2, VDD, 0.0)
    held = np.clip(phase, 0, period / 2 if cut is None else cut)
    node = np.where(phase < period / 2, VDD * np.clip(1 - held / fall, 0, 1), VDD)
    if cut is not None:
        node = np.where((phase >= cut) & (phase < period / 2), VDD, node)
    return time, driver, node


def test_swing_known_answer():
    time, driver, node = ramp_wave(600e-12)
    found = deskew.swing_times(time, driver, node, VDD, start=1e-9)
    assert found.size == 2
    assert found == pytest.approx([540e-12, 540e-12], abs=2e-12)


def test_unfinished_swing_fails():
    time, driver, node = ramp_wave(1.2e-9, cut=800e-12)
    with pytest.raises(ValueError):
        deskew.swing_times(time, driver, node, VDD, start=1e-9)


def test_swing_never_reaching_the_rail_fails():
    time, driver, node = ramp_wave(600e-12)
    with pytest.raises(ValueError):
        deskew.swing_times(time, driver, np.maximum(node, 0.2 * VDD), VDD, start=1e-9)


def test_swing_missing_or_garbled_input_fails():
    time, driver, node = ramp_wave(600e-12)
    with pytest.raises(ValueError):
        deskew.swing_times(time[:-1], driver, node, VDD)
    with pytest.raises(ValueError):
        deskew.swing_times([], [], [], VDD)
    bad = node.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        deskew.swing_times(time, driver, bad, VDD)
    with pytest.raises(ValueError):
        deskew.swing_times(time, driver, node, VDD, start=10e-9)


@pytest.mark.parametrize("order", [("a", "c"), ("c", "a")])
def test_slowest_in_either_order(order):
    swings = {"a": np.array([500e-12, 520e-12]), "c": np.array([610e-12, 590e-12])}
    found = deskew.slowest({key: swings[key] for key in order})
    assert found == ("c", pytest.approx(610e-12))


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        deskew.slowest({})


DLL_LEVEL = """* test level
.subckt dll ref start p0 p1 vctl vbias lock vdd vss
Xs0 ref d0 vctl vdd vss dll_stage
Xs1 d0 d1 vctl
+ vdd vss dll_stage
Xb0 p0 d0 vdd vss sg13g2_inv_16   $ spine driver
Xb1 p1 d1 vdd vss sg13g2_inv_16   ; spine driver
Xw0 d0 vss cparasitic c=3f
Xcp up dn start vctl vdd vss dll_cp
Xbi vctl vbias vdd vss dll_bias
.ends
"""

LANE_LEVEL = """.subckt rx_lane p0 p1 p2 p3 rst ck vdd vss
Xpb0 pb0 p0 vdd vss sg13g2_buf_4
Xpb1 pb1 p1 vdd vss sg13g2_buf_4
Xpb2 pb2 p2 vdd vss sg13g2_buf_4
Xpb3 pb3 p3 vdd vss sg13g2_buf_4
Xwp0 pb0 vss cparasitic c=12f
Xdq1 dq1 pb1 vdd vss sg13g2_inv_4
Xwdq1 dq1 vss cparasitic c=6f
Xdiv pb0 rst c2 vdd vss clkdiv2
Xwc2 c2 vss cparasitic c=2f
Xc2o ck c2 vdd vss sg13g2_buf_4
Xps0 pb0 pb1 pb2 pb3 s0 s1 s2 s3 cs0 vdd vss rx_phsel
Xpr0 pb3 pb0 pb1 pb2 s0 s1 s2 s3 cr0 vdd vss rx_phsel
Xwcs0 cs0 vss cparasitic c=3f
.ends
"""


@pytest.fixture
def levels(tmp_path, monkeypatch):
    from benches import deskew as bench
    (tmp_path / "dll.sp").write_text(DLL_LEVEL)
    (tmp_path / "rx_lane.sp").write_text(LANE_LEVEL)
    monkeypatch.setattr(bench, "LEVELS", tmp_path)
    return bench, tmp_path


def test_line_is_the_level_without_its_loop(levels):
    bench, _ = levels
    text = bench.line(0.6)
    assert "Xs1 d0 d1 vctl vdd 0 dll_stage" in text
    assert "Xb1 p1 d1 vdd 0 sg13g2_inv_16\n" in text
    assert "Xw0 d0 0 cparasitic c=3f" in text
    assert "dll_cp" not in text and "dll_bias" not in text
    kept = bench.line(0.6, keep=("dll_bias",), nets={"vbias": "vbias0"})
    assert "Xbi vctl vbias0 vdd 0 dll_bias" in kept
    assert "dll_cp" not in kept


def test_lane_spines_known_answer(levels):
    bench, _ = levels
    parts, spine, outside, selects = bench.lane_spines()
    assert spine == ["pb0", "pb1", "pb2", "pb3"]
    assert sorted(part.name for part in parts) == sorted(
        ["Xpb0", "Xpb1", "Xpb2", "Xpb3", "Xwp0", "Xdq1", "Xdiv", "Xwdq1", "Xwc2"])
    assert outside == ["rst"]
    assert selects == 2


def test_lane_without_a_spine_buffer_fails(levels):
    bench, folder = levels
    (folder / "rx_lane.sp").write_text(LANE_LEVEL.replace("Xpb3 pb3 p3 vdd vss sg13g2_buf_4\n", ""))
    with pytest.raises(ValueError):
        bench.lane_spines()


def test_select_off_a_spine_fails(levels):
    bench, folder = levels
    (folder / "rx_lane.sp").write_text(LANE_LEVEL.replace("Xpr0 pb3 pb0 pb1 pb2", "Xpr0 pb3 pb0 pb1 pb1"))
    with pytest.raises(ValueError):
        bench.lane_spines()


def test_spines_refuse_a_lane_of_another_select_count(levels):
    bench, _ = levels
    with pytest.raises(ValueError):
        bench.spines()


def test_missing_or_garbled_level_fails(levels):
    bench, folder = levels
    (folder / "dll.sp").write_text(DLL_LEVEL.replace(".ends\n", ""))
    with pytest.raises(ValueError):
        bench.line(0.6)
    (folder / "dll.sp").write_text(DLL_LEVEL.replace("Xw0 d0", "Cw0 d0"))
    with pytest.raises(ValueError):
        bench.line(0.6)
    (folder / "dll.sp").unlink()
    with pytest.raises(OSError):
        bench.line(0.6)


def test_codes_of_instances():
    from benches import deskew as bench
    assert bench.code_of(0) == (0, 0)
    assert bench.code_of(31) == (0, 31)
    assert bench.code_of(32) == (1, 0)
    assert bench.code_of(127) == (3, 31)


def test_the_slice_levels_build_a_deck():
    from benches import deskew as bench
    text, groups = bench.spines()
    assert len(groups) == bench.GROUPS and all(len(spines) == 4 for spines in groups)
    deck = bench.slice_deck(0.6)
    assert deck.count("rx_trim") == 128 and deck.count("rx_phsel") == 128
    assert "dll_cp" not in deck and deck.count("dll_bias") == 2
