"""Deskew figures from the delays of all 128 codes (4 phases x 32 trim codes)."""

import numpy as np

from pirwave.waves import crossings

PHASES = 4
TRIMS = 32
RESET = (1, 16)


def delay_table(delays):
    """The delays as a 4 x 32 float array (phase, trim); anything else is refused."""
    table = np.asarray(delays, dtype=float)
    if table.shape != (PHASES, TRIMS):
        raise ValueError(f"expected {PHASES} x {TRIMS} delays, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("a delay is missing or not a number")
    return table


def figures(delays, allowed_step_ps=40.0, reset=RESET):
    """range_early_ps, range_late_ps and max_step_ps from the delays in ps.

    The ranges run from the reset code's delay to the furthest delay reached through sorted
    neighbours no more than allowed_step_ps apart; max_step_ps is the largest gap over all 128.
    """
    table = delay_table(delays)
    ordered = np.sort(table.ravel())
    gaps = np.diff(ordered)
    start = table[reset]
    here = int(np.searchsorted(ordered, start))

    low = here
    while low > 0 and gaps[low - 1] <= allowed_step_ps:
        low -= 1
    high = here
    while high < ordered.size - 1 and gaps[high] <= allowed_step_ps:
        high += 1

    return {
        "range_early_ps": float(start - ordered[low]),
        "range_late_ps": float(ordered[high] - start),
        "max_step_ps": float(gaps.max()),
    }


def trim_figures(delays, phase=RESET[0]):
    """Span, mean step and the smallest and largest single step of one phase's 32 trim codes."""
    row = delay_table(delays)[phase]
    steps = np.diff(row)
    return {
        "trim_span_ps": float(row[-1] - row[0]),
        "trim_step_ps": float((row[-1] - row[0]) / (TRIMS - 1)),
        "trim_step_min_ps": float(steps.min()),
        "trim_step_max_ps": float(steps.max()),
    }


def swing_times(time, driver, node, vdd, start=0.0, until=None, finish=0.1):
    """Seconds from each rising edge of DRIVER (at vdd/2) between START and UNTIL to NODE falling to FINISH x vdd.

    DRIVER is the net that turns on the node's pull-down. A node that rises again before it gets
    there, or that never gets there, has not finished its swing, and that is an error.
    """
    time = np.asarray(time, dtype=float)
    driver = np.asarray(driver, dtype=float)
    node = np.asarray(node, dtype=float)
    if time.size < 2 or driver.shape != time.shape or node.shape != time.shape:
        raise ValueError("the waveforms are missing or of unequal length")
    if not (np.all(np.isfinite(driver)) and np.all(np.isfinite(node))):
        raise ValueError("a waveform holds a value that is not a number")
    until = time[-1] if until is None else until
    starts = crossings(time, driver, vdd / 2, 1)
    starts = starts[(starts > start) & (starts <= until)]
    if starts.size == 0:
        raise ValueError("no driving edge in the window")
    ends = crossings(time, node, finish * vdd, -1)
    rises = crossings(time, node, vdd / 2, 1)
    found = []
    for edge in starts:
        end = ends[ends > edge]
        again = rises[rises > edge]
        if end.size == 0 or (again.size and again[0] < end[0]):
            raise ValueError(f"the node did not finish its swing after the edge at {edge * 1e9:.3f} ns")
        found.append(end[0] - edge)
    return np.array(found)


def slowest(swings):
    """(name, seconds) of the longest swing in a {name: swing times} mapping."""
    if not swings:
        raise ValueError("no swing times")
    name = max(swings, key=lambda key: float(np.max(swings[key])))
    return name, float(np.max(swings[name]))
