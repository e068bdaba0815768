"""Trim steps per UI (N) from the calibration replica's scans, and the same rule on a trim table."""

import numpy as np

from pirwave import model, phase

CODES = 32
NO_FLIP = CODES
BOUNDARIES = 4


class Search:
    """The binary search of one scan over codes LOW..HIGH-1: the first code that reads 1, HIGH if none does.

    Each probe halves [low, high); once the range is empty the result is low.
    """

    def __init__(self, low=0, high=CODES):
        if not 0 <= low < high <= CODES:
            raise ValueError(f"no codes in {low}..{high - 1}")
        self.low, self.high = low, high

    @property
    def done(self):
        return self.low >= self.high

    def probe(self):
        """The next code to read, or None once the search has ended."""
        return None if self.done else (self.low + self.high) // 2

    def record(self, code, read):
        expected = self.probe()
        if expected is None:
            raise ValueError("the search has ended")
        if code != expected:
            raise ValueError(f"probe {code} where the search asks for {expected}")
        if read not in (0, 1) or isinstance(read, (bool, float)):
            raise ValueError(f"a reading is 0 or 1, not {read!r}")
        if read:
            self.high = code
        else:
            self.low = code + 1

    @property
    def result(self):
        if not self.done:
            raise ValueError("the search has not ended")
        return self.low


def switches_off(old, new):
    """True when changing the trim code OLD to NEW switches any unit cell off."""
    for code in (old, new):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
            raise ValueError(f"code {code!r} is not one of 0..{CODES - 1}")
    return bool(old & ~new)


def first_flip(probes):
    """First code reading 1 from (code, read) pairs in any order, NO_FLIP when code 31 reads 0.

    The readings must be monotone, and the code below the flip must have been read as 0, so that the
    answer is what a binary search over the 32 codes finds.
    """
    probes = list(probes)
    if not probes:
        raise ValueError("no readings")
    ones, zeros = set(), set()
    for code, read in probes:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
            raise ValueError(f"code {code!r} is not one of 0..{CODES - 1}")
        if read not in (0, 1) or isinstance(read, (bool, float)):
            raise ValueError(f"a reading is 0 or 1, not {read!r}")
        (ones if read else zeros).add(int(code))
    if ones & zeros:
        raise ValueError(f"code {min(ones & zeros)} read both 0 and 1")
    if ones and zeros and max(zeros) > min(ones):
        raise ValueError(f"code {max(zeros)} reads 0 above code {min(ones)}, which reads 1")
    if not ones:
        if CODES - 1 in zeros:
            return NO_FLIP
        raise ValueError("no code read 1, and code 31 was not read")
    flip = min(ones)
    if flip > 0 and flip - 1 not in zeros:
        raise ValueError(f"code {flip} reads 1 but code {flip - 1} was not read")
    return flip


def n_rule(t0, boundaries):
    """N = round((t1 + t2 + t3 + t4) / 4 - t0), halves rounded up, from whole codes."""
    codes = [t0, *boundaries]
    if len(codes) != 1 + BOUNDARIES:
        raise ValueError(f"need t0 and {BOUNDARIES} boundary scans, got {len(codes) - 1}")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise ValueError(f"scan result {code!r} is not a whole code")
        if code == NO_FLIP:
            raise ValueError("a scan never flipped")
        if not 0 <= code < CODES:
            raise ValueError(f"scan result {code} is outside 0..{CODES - 1}")
    return model.steps_from_scans([int(c) for c in codes])


def model_flips(table_ps, steps_ps):
    """The scans the model makes on a trim table: t0 = 0 (no offset), and for each phase step the first
    code whose delay above code 0 reaches it (NO_FLIP if none)."""
    table = np.asarray(table_ps, dtype=float)
    steps = np.asarray(steps_ps, dtype=float)
    if table.shape != (CODES,) or not np.all(np.isfinite(table)):
        raise ValueError(f"need {CODES} finite trim delays")
    if steps.shape != (BOUNDARIES,) or not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise ValueError(f"need {BOUNDARIES} positive phase steps")
    added = table - table[0]
    flips = []
    for step in steps:
        reached = np.nonzero(added >= step)[0]
        flips.append(int(reached[0]) if reached.size else NO_FLIP)
    return [0, *flips]


def table_from_points(points):
    """Trim delay of every code (the points' unit) from (code, delay) readings of alike paths: the mean at
    each code read, straight lines between them, and the nearest reading beyond the last. Returns the
    table and the sorted codes read; code 0 must be among them."""
    by_code = {}
    for code, delay in points:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
            raise ValueError(f"code {code!r} is not one of 0..{CODES - 1}")
        if not np.isfinite(delay):
            raise ValueError(f"the delay at code {code} is not a number")
        by_code.setdefault(int(code), []).append(float(delay))
    if 0 not in by_code:
        raise ValueError("code 0 was not read")
    codes = sorted(by_code)
    means = [np.mean(by_code[c]) for c in codes]
    return np.interp(np.arange(CODES), codes, means), codes


def phase_steps(edges, start=0.0):
    """Mean P0-P1, P1-P2, P2-P3 and P3-P0 steps (seconds) over the whole P0 cycles after START.

    edges: rising-edge times of P0..P3.
    """
    if len(edges) != BOUNDARIES:
        raise ValueError(f"need edges of {BOUNDARIES} phases")
    edges = [np.asarray(e, dtype=float) for e in edges]
    edges = [e[e > start] for e in edges]
    table = phase.phase_table(edges)
    cycles = np.diff(edges[0])[: table.shape[0]]
    degrees = phase.step_errors(table) + 90.0
    if np.any(degrees <= 0):
        raise ValueError("the phases are not in the order P0, P1, P2, P3")
    return (degrees / 360.0 * cycles[:, None]).mean(axis=0)


def edge_in(edges, after, before):
    """The one edge time in (AFTER, BEFORE); none or several fail."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > after) & (edges < before)]
    if inside.size != 1:
        raise ValueError(f"{inside.size} edges between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return float(inside[0])


def code_step(codes, delays):
    """Least-squares delay per code (the delays' unit) through (code, delay) points of one trim."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.ndim != 1:
        raise ValueError("one delay for every code")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(delays))):
        raise ValueError("a code or delay is not a number")
    if np.unique(codes).size < 2:
        raise ValueError("a step needs two different codes")
    slope, _ = np.polyfit(codes, delays, 1)
    return float(slope)


def counts_by_one(states):
    """True when each 4-bit state (t1, t2, t3, toggle as 0/1) moves one count from the last, all the
    same way, as a ripple divider by 16 does on every clock edge."""
    states = np.asarray(states)
    if states.ndim != 2 or states.shape[1] != 4 or states.shape[0] < 2:
        raise ValueError("need two or more states of four bits")
    if not np.all(np.isin(states, (0, 1))):
        raise ValueError("a divider bit is not 0 or 1")
    values = states @ (1 << np.arange(4))
    moves = np.diff(values) % 16
    return bool(np.all(moves == 1) or np.all(moves == 15))
