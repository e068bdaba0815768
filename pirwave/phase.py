"""Phase arithmetic for the four DLL phases P0..P3 (rising-edge times in seconds)."""

import numpy as np


def phase_table(edges):
    """Phases of P1..P3 after P0, in degrees, one row per P0 cycle.

    edges: four sequences of rising-edge times, P0 first. Each cycle runs from one P0 edge to the next
    and must hold exactly one edge of every other phase; edges before the first or after the last P0
    edge are ignored. Returns an (n, 4) array whose columns are P0 (always 0), P1, P2 and P3.
    """
    if len(edges) != 4:
        raise ValueError(f"need edges of four phases, got {len(edges)}")
    starts = np.asarray(edges[0], dtype=float)
    if starts.ndim != 1 or starts.size < 2:
        raise ValueError("need at least two P0 edges")
    if np.any(np.diff(starts) <= 0):
        raise ValueError("P0 edges are not increasing")
    rows = np.zeros((starts.size - 1, 4))
    for k in (1, 2, 3):
        times = np.asarray(edges[k], dtype=float)
        for i, (begin, end) in enumerate(zip(starts[:-1], starts[1:])):
            inside = times[(times >= begin) & (times < end)]
            if inside.size != 1:
                raise ValueError(f"P{k} has {inside.size} edges in the P0 cycle at {begin:.4g} s")
            rows[i, k] = (inside[0] - begin) / (end - begin) * 360.0
    return rows


def step_errors(table):
    """Distance of each step P(k+1) - P(k), k = 0..3 with P4 the next P0, from 90 degrees (signed)."""
    table = np.asarray(table, dtype=float)
    closed = np.hstack([table, np.full((table.shape[0], 1), 360.0)])
    return np.diff(closed, axis=1) - 90.0


def cumulative_errors(table):
    """Pk - P0 - k x 90 in degrees (signed), columns P0..P3."""
    table = np.asarray(table, dtype=float)
    return table - 90.0 * np.arange(4)


def worst(errors):
    """Largest magnitude in an error array."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ValueError("no errors to judge")
    return float(np.max(np.abs(errors)))


def first_rise_after(times, after):
    """The first edge time at or after AFTER; raises when there is none."""
    times = np.asarray(times, dtype=float)
    later = times[times >= after]
    if later.size == 0:
        raise ValueError(f"no edge after {after:.4g} s")
    return float(later[0])


def chain_delays(edges):
    """Delay of each link of a chain of taps, one row per edge of the first tap (seconds).

    edges: rising-edge times of the taps in chain order. Each edge of the first tap is followed down
    the chain, taking at every tap the first edge at or after the one before. Edges of the first tap
    that run past the end of a later tap's record are dropped, and two first-tap edges that land on
    the same later edge mean that an edge was lost, which fails.
    """
    if len(edges) < 2:
        raise ValueError(f"need at least two taps, got {len(edges)}")
    taps = [np.asarray(e, dtype=float) for e in edges]
    for k, times in enumerate(taps):
        if times.ndim != 1 or times.size == 0:
            raise ValueError(f"tap {k} has no edges")
        if np.any(np.diff(times) <= 0):
            raise ValueError(f"tap {k} edges are not increasing")
    rows, reached = [], [[] for _ in taps]
    for start in taps[0]:
        t, row, index = start, [], []
        for times in taps[1:]:
            later = np.nonzero(times >= t)[0]
            if later.size == 0:
                break
            index.append(int(later[0]))
            row.append(times[later[0]] - t)
            t = times[later[0]]
        if len(row) < len(taps) - 1:
            continue
        for k, i in enumerate(index):
            if reached[k + 1] and reached[k + 1][-1] == i:
                raise ValueError(f"two edges of tap 0 reach the same edge of tap {k + 1}")
            reached[k + 1].append(i)
        rows.append(row)
    if not rows:
        raise ValueError("no edge of the first tap reached the last tap")
    return np.array(rows)
