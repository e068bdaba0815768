"""The codes that training should choose, found on the link model alone by the rules of training."""

from pirwave import rxorder
from pirwave.prbs import prbs7

PHASES = 4
TRIMS = 32
WORDS = 24
SETTLE_WORDS = 6
CHECKED_BITS = 128


def best_alignment(received, sent, search=64):
    """(offset, errors) of RECEIVED against SENT[offset:], over the first CHECKED_BITS bits."""
    best = None
    for offset in range(search):
        part = sent[offset:offset + CHECKED_BITS]
        if len(part) < CHECKED_BITS or len(received) < CHECKED_BITS:
            break
        errors = sum(a != b for a, b in zip(received[:CHECKED_BITS], part))
        if best is None or errors < best[1]:
            best = (offset, errors)
    if best is None:
        raise ValueError("too few bits to align")
    return best


def code_passes(tables, phase, trim, lane=0, fault=None, seed=1):
    """True when the model hands back PRBS7 at this code without error, with ones and zeros in it."""
    from pirwave import model

    lane_model = model.LaneModel(tables, lane=lane, seed=seed, fault=fault)
    clock = model.ClockModel(tables)
    pattern = [int(b) for b in prbs7(8 * WORDS + 8, seed=0x5A)]
    words = []
    start = 2500
    rising = False
    for n in range(WORDS):
        byte = sum(bit << k for k, bit in enumerate(pattern[8 * n:8 * n + 8]))
        lane_model.send(start, byte)
        clock.send(start, 0x33)
        for edge in clock.p0_edges(start, start + 5000):
            rising = not rising
            if rising:
                q = lane_model.receive(edge, phase, trim)
                if n >= SETTLE_WORDS:
                    words.append([(q >> k) & 1 for k in range(8)])
        start += 5000
    stream = rxorder.serial(words, phase)
    ones = sum(stream[:CHECKED_BITS])
    if ones < 16 or CHECKED_BITS - ones < 16:
        return False
    _, errors = best_alignment(stream, pattern)
    return errors == 0


def passing_codes(tables, lane=0, fault=None, seed=1):
    return {(p, t) for p in range(PHASES) for t in range(TRIMS)
            if code_passes(tables, p, t, lane=lane, fault=fault, seed=seed)}


def windows(codes, steps_per_ui):
    """Runs of passing positions phase x N + trim, as (first, length).

    Positions wrap at 4 N, because phase 3 a UI later is phase 0 a period later, so a run may
    pass the wrap and its first position may lie above its last.
    """
    span = PHASES * steps_per_ui
    passing = [False] * span
    for p, t in codes:
        passing[(p * steps_per_ui + t) % span] = True
    if all(passing):
        return [(0, span)]
    if not any(passing):
        return []
    start = passing.index(False)
    runs = []
    for k in range(1, span + 1):
        at = (start + k) % span
        if passing[at]:
            if runs and runs[-1][1] == k - 1:
                runs[-1][1] = k
                runs[-1][2] += 1
            else:
                runs.append([at, k, 1])
    return [(first, length) for first, _, length in runs]


def widest_centre(codes, steps_per_ui):
    """Centre positions of the widest runs, sorted; None when no code passes.

    Runs of equal width are a tie that training may break either way, so each centre is given.
    """
    runs = windows(codes, steps_per_ui)
    if not runs:
        return None
    span = PHASES * steps_per_ui
    widest = max(length for _, length in runs)
    return sorted((first + (length - 1) / 2) % span for first, length in runs if length == widest)


def distance(a, b, steps_per_ui):
    """Positions apart, the short way round the wrap at 4 N."""
    span = PHASES * steps_per_ui
    gap = abs(a - b) % span
    return min(gap, span - gap)


def position(phase, trim, steps_per_ui):
    return phase * steps_per_ui + trim
