import numpy as np
import pytest

from pirwave import code_scan, rxorder
from pirwave.prbs import prbs7

UI = 625e-12
PERIOD = 4 * UI


def test_sweep_order_crosses_the_boundary_as_the_sweep_does():
    order = code_scan.sweep_order(0, 23, 11)
    assert order[:23] == [(0, t) for t in range(23)]
    assert order[23:27] == [(1, 0), (0, 23), (1, 1), (0, 24)]
    assert order[-4:] == [(1, 8), (0, 31), (1, 9), (1, 10)]
    assert len(order) == 43 and len(set(order)) == 43


def test_sweep_order_wraps_to_phase_0():
    order = code_scan.sweep_order(3, 27, 8)
    assert order[27:29] == [(0, 0), (3, 27)]
    assert order[-1] == (0, 7)


@pytest.mark.parametrize("phase, steps, after", [(4, 23, 8), (0, 40, 8), (0, 23, 24)])
def test_sweep_order_refuses_a_garbled_request(phase, steps, after):
    with pytest.raises(code_scan.ScanError):
        code_scan.sweep_order(phase, steps, after)


def test_split_keeps_order_and_leads_each_deck_with_the_code_before():
    codes = code_scan.sweep_order(0, 23, 11)
    runs = code_scan.split(codes, 8)
    assert [len(run["codes"]) for run in runs] == [6, 6, 6, 5, 5, 5, 5, 5]
    assert sum((run["codes"] for run in runs), []) == codes
    assert runs[0]["lead"] == (0, 0)
    assert runs[1]["lead"] == (0, 5) and runs[1]["codes"][0] == (0, 6)
    with pytest.raises(code_scan.ScanError):
        code_scan.split(codes[:3], 4)


def test_switch_times_sit_half_a_period_off_p0():
    times = code_scan.switch_times(3, 20e-9, 30e-9, 0.3e-9, PERIOD)
    assert times == pytest.approx([21.55e-9, 51.55e-9, 81.55e-9])
    with pytest.raises(code_scan.ScanError):
        code_scan.switch_times(3, 20e-9, 31e-9, 0.3e-9, PERIOD)


def test_setting_edge_is_the_first_clock_edge_after_the_switch():
    clock = 0.7e-9 + 5e-9 * np.arange(40)
    assert code_scan.setting_edges([21.55e-9], clock, 30e-9) == pytest.approx([25.7e-9])
    with pytest.raises(code_scan.ScanError):
        code_scan.setting_edges([500e-9], clock, 30e-9)


def lane_edges(count=40, start=1e-9, skew=3e-12):
    p0 = start + PERIOD * np.arange(count)
    return p0, [p0 + s * (UI + skew) for s in range(4)]


def test_launches_known_answer():
    p0, phases = lane_edges()
    # clk200 rises 0.4 ns after every other P0 edge, from the seventh
    read = p0[6::2][:4] + 0.4e-9
    launch = code_scan.launches(read, p0, phases, UI)
    assert launch.size == 4 * (2 * 4 - 1)
    # quartet 0 is the cycle that begins three periods before the first word's P0 edge
    assert launch[0] == pytest.approx(p0[6] - 3 * PERIOD)
    assert launch[1:4] == pytest.approx(p0[6] - 3 * PERIOD + np.arange(1, 4) * (UI + 3e-12))
    assert launch[4] == pytest.approx(p0[6] - 2 * PERIOD)
    assert np.all(np.diff(launch) > 0)


def test_launches_from_the_falling_edge_are_a_period_off():
    p0, phases = lane_edges()
    rising = code_scan.launches(p0[6::2][:4] + 0.4e-9, p0, phases, UI)
    falling = code_scan.launches(p0[6::2][:4] + 0.4e-9 + PERIOD, p0, phases, UI)
    assert falling - rising == pytest.approx(np.full(rising.size, PERIOD))


def test_launches_refuse_a_read_edge_far_from_p0():
    p0, phases = lane_edges()
    with pytest.raises(code_scan.ScanError):
        code_scan.launches(p0[6::2][:4] + 1.4e-9, p0, phases, UI)
    with pytest.raises(code_scan.ScanError):
        code_scan.launches(p0[6::2][:4], p0, phases[:3], UI)


def test_checked_window_holds_exactly_the_credited_bits():
    # uneven phases, as the DLL leaves them, must not move a bit across the window's ends
    launch = 10e-9 + UI * np.arange(200) + np.tile([0.0, 20e-12, -25e-12, 10e-12], 50)
    setting = 10e-9 + 20 * UI
    mask = code_scan.checked(launch, setting, setting + 48 * UI, 12, 4, UI)
    index = np.nonzero(mask)[0]
    # bits 44 to 171 of the 33 to 175 a code of 144 holds, here 12 to 43 of 1 to 47
    assert index.size == 32
    assert index[0] == 32 and index[-1] == 63


def test_checked_refuses_a_missing_launch_inside():
    launch = 10e-9 + UI * np.arange(200)
    launch[40] = np.nan
    with pytest.raises(code_scan.ScanError):
        code_scan.checked(launch, 10e-9 + 20 * UI, 10e-9 + 68 * UI, 12, 4, UI)
    with pytest.raises(code_scan.ScanError):
        code_scan.checked(launch, 10e-9 + 20 * UI, 10e-9 + 30 * UI, 12, 4, UI)


def scan_case(phase, corrupt=()):
    """Words that carry PRBS7 in rxorder's order, read on clk200, with bits flipped at serial positions CORRUPT."""
    p0, phases = lane_edges(count=120)
    read = p0[6::2] + 0.4e-9
    sent = prbs7(600, seed=0x33)
    words = rxorder.words_from_serial(sent[5:], phase)[:read.size]
    stream = rxorder.serial(words, phase)
    for j in corrupt:
        stream[j] ^= 1
    words = rxorder.words_from_serial(stream, phase)[:read.size]
    launch = code_scan.launches(read[:len(words)], p0, phases, UI)
    return words, launch, sent


def test_counts_put_an_error_on_the_code_that_made_it_only():
    phase = 2
    words, launch, sent = scan_case(phase)
    setting = [launch[20] + k * 48 * UI for k in range(4)]
    masks = [code_scan.checked(launch, setting[k], setting[k + 1], 12, 4, UI) for k in range(3)]
    # one bit inside the second code's window
    victim = int(np.nonzero(masks[1])[0][5])
    words, launch, sent = scan_case(phase, corrupt=[victim])
    received = np.array(rxorder.serial(words, phase))
    flags = np.zeros(received.size, dtype=bool)
    found = [code_scan.count(received, flags, sent, mask, range(0, 12)) for mask in masks]
    assert [f[0] for f in found] == [32, 32, 32]
    assert [f[1] for f in found] == [0, 1, 0]
    assert {f[2] for f in found} == {5}


def test_count_takes_a_flag_as_an_error_and_refuses_bad_input():
    sent = prbs7(64, seed=0x33)
    received = sent[3:43].copy()
    flags = np.zeros(received.size, dtype=bool)
    mask = np.ones(received.size, dtype=bool)
    assert code_scan.count(received, flags, sent, mask, range(8)) == (40, 0, 3)
    flags[7] = True
    assert code_scan.count(received, flags, sent, mask, range(8)) == (40, 1, 3)
    with pytest.raises(code_scan.ScanError):
        code_scan.count(received, flags, sent, np.zeros(received.size, dtype=bool), range(8))
    with pytest.raises(code_scan.ScanError):
        code_scan.count(received[:-1], flags, sent, mask, range(8))
    garbled = received.copy()
    garbled[2] = 2
    with pytest.raises(code_scan.ScanError):
        code_scan.count(garbled, flags, sent, mask, range(8))


def test_compare_lists_every_difference():
    rows = [dict(phase=0, trim=t, bits=33, errors=e, model_errors=m, model_bits=380)
            for t, e, m in ((10, 0, 0), (11, 4, 0), (12, 0, 3), (13, 9, 12))]
    verdicts, differences = code_scan.compare(rows)
    assert [v["lane"] for v in verdicts] == ["pass", "fail", "pass", "fail"]
    assert [v["model"] for v in verdicts] == ["pass", "pass", "fail", "fail"]
    assert [d["trim"] for d in differences] == [11, 12]


def test_compare_refuses_a_short_or_incomplete_row():
    with pytest.raises(code_scan.ScanError):
        code_scan.compare([dict(phase=0, trim=1, bits=31, errors=0, model_errors=0, model_bits=380)])
    with pytest.raises(code_scan.ScanError):
        code_scan.compare([dict(phase=0, trim=1, bits=33, errors=0, model_bits=380)])
