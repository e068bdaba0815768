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
