import numpy as np
import pytest

from pirwave.sa_clocks import path_delays, spread

PERIOD = 2.5e-9
UI = PERIOD / 4
STEP = 1e-12
TIME = np.arange(0, 3 * PERIOD, STEP)


def clock(first):
    """1 V square wave with rising edges at FIRST + n x PERIOD and 20 ps ramps."""
    phase = np.mod(TIME - first, PERIOD)
    return np.clip(np.minimum(phase, PERIOD / 2 - phase + 20e-12) / 20e-12, 0, 1)


def test_delays_from_own_sources():
    sources = [clock(0.3e-9 + k * UI) for k in range(4)]
    clocks = [clock(0.3e-9 + k * UI + d) for k, d in enumerate([1.40e-9, 1.43e-9, 1.38e-9, 1.41e-9])]
    found = path_delays(TIME, sources, clocks, 0.5, start=PERIOD / 2)
    assert found == pytest.approx([1.40e-9, 1.43e-9, 1.38e-9, 1.41e-9], abs=1e-12)
    assert spread(found) == pytest.approx(50e-12, abs=2e-12)


def test_delays_from_one_tap_take_out_the_spacing():
    tap = clock(0.3e-9)
    clocks = [clock(0.3e-9 + k * UI + 1.4e-9 + 10e-12 * k) for k in range(4)]
    found = path_delays(TIME, [tap] * 4, clocks, 0.5, start=PERIOD / 2, spacing=[k * UI for k in range(4)])
    assert found == pytest.approx([1.40e-9, 1.41e-9, 1.42e-9, 1.43e-9], abs=1e-12)


@pytest.mark.parametrize("delays", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_spread_in_any_order(delays):
    assert spread(delays) == pytest.approx(2.0)


def test_lost_clock_fails():
    sources = [clock(0.3e-9)]
    with pytest.raises(ValueError):
        path_delays(TIME, sources, [np.zeros_like(TIME)], 0.5, start=PERIOD / 2)


def test_garbled_or_missing_input_fails():
    good = clock(0.3e-9)
    bad = good.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        path_delays(TIME, [good], [bad], 0.5)
    with pytest.raises(ValueError):
        path_delays(TIME, [good[:-1]], [good], 0.5)
    with pytest.raises(ValueError):
        path_delays(TIME, [good, good], [good], 0.5)
    with pytest.raises(ValueError):
        path_delays(TIME, [], [], 0.5)
    with pytest.raises(ValueError):
        spread([1.0])
    with pytest.raises(ValueError):
        spread([1.0, np.nan])
