"""Delays of a lane's four SA clock paths and their spread."""

import numpy as np

from pirwave.waves import crossings


def path_delays(time, sources, clocks, level, start=0.0, spacing=None):
    """Seconds from the first rising edge of each source after START to the next rising edge of its clock.

    SPACING, one value a path, is the nominal offset of each clock from its source (for example
    k x UI when every source is the same tap); it is taken out of the delay.
    """
    time = np.asarray(time, dtype=float)
    if len(sources) != len(clocks) or not sources:
        raise ValueError("one source and one clock for every path")
    spacing = [0.0] * len(sources) if spacing is None else list(spacing)
    if len(spacing) != len(sources):
        raise ValueError("one spacing for every path")
    found = []
    for index, (source, clock, offset) in enumerate(zip(sources, clocks, spacing)):
        source = np.asarray(source, dtype=float)
        clock = np.asarray(clock, dtype=float)
        if source.shape != time.shape or clock.shape != time.shape:
            raise ValueError(f"path {index}: waveforms of unequal length")
        if not (np.all(np.isfinite(source)) and np.all(np.isfinite(clock))):
            raise ValueError(f"path {index}: a value is not a number")
        launch = crossings(time, source, level, 1)
        launch = launch[launch > start]
        if launch.size == 0:
            raise ValueError(f"path {index}: no source edge after {start * 1e9:.2f} ns")
        edges = crossings(time, clock, level, 1)
        edges = edges[edges > launch[0] + offset]
        if edges.size == 0:
            raise ValueError(f"path {index}: the clock edge was lost")
        found.append(edges[0] - launch[0] - offset)
    return np.array(found)


def spread(delays):
    """Largest minus smallest delay."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("the spread needs two or more finite delays")
    return float(delays.max() - delays.min())
