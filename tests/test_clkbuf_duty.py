import numpy as np
import pytest

from benches.clkbuf_duty import PERIOD, delay, duty, window

STEP = 1e-12
TIME = np.arange(0, 12.5e-9 + STEP / 2, STEP)
RAMP = 20e-12


def clock(high, first=1e-9, rise=0.0, fall=0.0):
    """1 V clock with 20 ps ramps and edges at FIRST + n x PERIOD and HIGH later, the rising edges
    moved RISE later and the falling edges FALL later."""
    points = [(0.0, 0.0)]
    t = first
    while t < TIME[-1]:
        up, down = t + rise, t + high + fall
        points += [(up, 0.0), (up + RAMP, 1.0), (down, 1.0), (down + RAMP, 0.0)]
        t += PERIOD
    times, values = zip(*points)
    return np.interp(TIME, times, values)


@pytest.mark.parametrize("share", [0.40, 0.50, 0.60, 0.47])
def test_duty_of_a_known_clock(share):
    start, stop = window()
    assert duty(TIME, clock(share * PERIOD), 0.5, start, stop) == pytest.approx(share, abs=1e-4)


def test_duty_does_not_depend_on_where_the_window_cuts_the_clock():
    start, stop = window()
    for first in (0.3e-9, 1.0e-9, 2.1e-9):
        assert duty(TIME, clock(0.45 * PERIOD, first), 0.5, start, stop) == pytest.approx(0.45, abs=1e-4)


def test_inverted_clock_gives_the_complement():
    start, stop = window()
    assert duty(TIME, 1.0 - clock(0.40 * PERIOD), 0.5, start, stop) == pytest.approx(0.60, abs=1e-4)


def test_delays_of_rising_and_falling_edges():
    start, stop = window()
    source = clock(PERIOD / 2)
    for rise, fall in ((250e-12, 180e-12), (180e-12, 250e-12)):
        target = clock(PERIOD / 2, rise=rise, fall=fall)
        assert delay(TIME, source, target, 0.5, start, stop - PERIOD / 2, +1) == pytest.approx(rise, abs=1e-13)
        assert delay(TIME, source, target, 0.5, start, stop - PERIOD / 2, -1) == pytest.approx(fall, abs=1e-13)


def test_garbled_or_missing_waveform_fails():
    start, stop = window()
    good = clock(PERIOD / 2)
    bad = good.copy()
    bad[6000] = np.nan
    with pytest.raises(ValueError):
        duty(TIME, bad, 0.5, start, stop)
    with pytest.raises(ValueError):
        duty(TIME[:-1], good, 0.5, start, stop)
    with pytest.raises(ValueError):
        duty(TIME[::-1], good, 0.5, start, stop)
    with pytest.raises(ValueError):
        duty(TIME[:8000], good[:8000], 0.5, start, stop)
    with pytest.raises(ValueError):
        duty(TIME, np.zeros_like(TIME), 0.5, start, stop)
    with pytest.raises(ValueError):
        duty(TIME, good, 1.5, start, stop)
    with pytest.raises(ValueError):
        delay(TIME, good, np.zeros_like(TIME), 0.5, start, stop - PERIOD / 2, +1)
