"""The codes that training should choose, found on the link model alone by the rules of training."""

from pirwave import rxorder
from pirwave.prbs import prbs7

PHASES = 4
TRIMS = 32
WORDS = 24
SETTLE_WORDS = 6
CHECKED_BITS = 128
# A code near a window's edge passes or fails with the pattern, because the model's crosstalk and
# ISI push only the edges that meet their aggressor or run, and it gives a random bit where it
# can't vouch for one. Windows are therefore found on several patterns.
PATTERN_SEEDS = (0x5A, 0x01, 0x33, 0x7F, 0x11, 0x40)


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


def code_passes(tables, phase, trim, lane=0, fault=None, seed=1, pattern_seed=PATTERN_SEEDS[0]):
    """True when the model hands back PRBS7 at this code without error, with ones and zeros in it."""
    from pirwave import model

    lane_model = model.LaneModel(tables, lane=lane, seed=seed, fault=fault)
    clock = model.ClockModel(tables)
    pattern = [int(b) for b in prbs7(8 * WORDS + 8, seed=pattern_seed)]
    words = []
    word = model.word_ps(lane_model.tables)
    start = word / 2
    rising = False
    for n in range(WORDS):
        byte = sum(bit << k for k, bit in enumerate(pattern[8 * n:8 * n + 8]))
        lane_model.send(start, byte)
        clock.send(start, 0x33)
        for edge in clock.p0_edges(start, start + word):
            rising = not rising
            if rising:
                q = lane_model.receive(edge, phase, trim)
                if n >= SETTLE_WORDS:
                    words.append([(q >> k) & 1 for k in range(8)])
        start += word
    stream = rxorder.serial(words, phase)
    ones = sum(stream[:CHECKED_BITS])
    if ones < 16 or CHECKED_BITS - ones < 16:
        return False
    _, errors = best_alignment(stream, pattern)
    return errors == 0


def passing_codes(tables, lane=0, fault=None, seed=1, pattern_seed=PATTERN_SEEDS[0]):
    return {(p, t) for p in range(PHASES) for t in range(TRIMS)
            if code_passes(tables, p, t, lane=lane, fault=fault, seed=seed, pattern_seed=pattern_seed)}


def passing_sets(tables, lane=0, fault=None, seed=1, pattern_seeds=PATTERN_SEEDS):
    """(sure, possible): the codes that pass on every pattern, and those that pass on any."""
    found = [passing_codes(tables, lane=lane, fault=fault, seed=seed, pattern_seed=s) for s in pattern_seeds]
    if not found:
        raise ValueError("no patterns")
    return set.intersection(*found), set.union(*found)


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


# centres in ps

def code_delays_ps(tables):
    """Each code's sampling delay after P0, (phase, trim) to ps, from the DLL phases and trim delays."""
    phases, trims = tables["dll_phase_ps"], tables["trim_ps"]
    if phases is None or len(phases) != PHASES or len(trims) != TRIMS:
        raise ValueError("the tables need four DLL phases and 32 trim delays")
    return {(p, t): phases[p] + trims[t] for p in range(PHASES) for t in range(TRIMS)}


def runs_ps(codes, delays, period_ps):
    """Runs of CODES in order of delay round one period, as (first, last) delays in ps.

    Codes of two phases at about the same delay interleave, so a run is judged by delay alone. A
    run that passes the wrap ends above PERIOD_PS.
    """
    if period_ps <= 0:
        raise ValueError("the period must be positive")
    if not set(codes) <= set(delays):
        raise ValueError("a code has no delay")
    order = sorted(delays, key=lambda code: (delays[code] % period_ps, code))
    at = [delays[code] % period_ps for code in order]
    passing = [code in codes for code in order]
    if not any(passing):
        return []
    if all(passing):
        return [(at[0], at[-1])]
    start = passing.index(False)
    runs = []
    inside = False
    for k in range(1, len(order) + 1):
        index = (start + k) % len(order)
        delay = at[index] + (period_ps if start + k >= len(order) else 0.0)
        if passing[index]:
            if inside:
                runs[-1][1] = delay
            else:
                runs.append([delay, delay])
                inside = True
        else:
            inside = False
    return [(first % period_ps, first % period_ps + last - first) for first, last in runs]


def centre_spans_ps(sure, possible, delays, period_ps, slack_ps):
    """Spans (low, high) in ps of the centres that a widest window between SURE and POSSIBLE can have.

    A window that training measures holds every sure code of its run and no code that never passes,
    so it starts between the possible run's start and the sure run's start and ends likewise. Every
    possible run about as wide as the widest sure run may be the widest one: training measures
    widths in whole positions, so windows whose widths in ps differ by less than SLACK_PS (one trim
    step) may tie. High may exceed the period when a run passes the wrap.
    """
    if not sure <= possible:
        raise ValueError("a sure code is not a possible one")
    if slack_ps < 0:
        raise ValueError("the slack must not be negative")
    outer = runs_ps(possible, delays, period_ps)
    inner = runs_ps(sure, delays, period_ps)
    widest_inner = max((last - first for first, last in inner), default=0.0)
    found = []
    for first, last in outer:
        if last - first < widest_inner - slack_ps:
            continue
        inside = []
        for f, l in inner:
            shift = f + period_ps if f < first else f
            if shift + (l - f) <= last:
                inside.append((shift, shift + l - f))
        if inside:
            f, l = max(inside, key=lambda run: run[1] - run[0])
            found.append(((first + l) / 2, (f + last) / 2))
        else:
            found.append((first, last))
    return found


def distance_to_span_ps(at, low_high, period_ps):
    """ps from AT to the nearest point of a centre span, the short way round the period."""
    low, high = low_high
    best = None
    for shift in (-period_ps, 0.0, period_ps):
        x = at % period_ps + shift
        gap = 0.0 if low <= x <= high else min(abs(x - low), abs(x - high))
        best = gap if best is None else min(best, gap)
    return best


def largest_step_ps(tables):
    steps = [b - a for a, b in zip(tables["trim_ps"], tables["trim_ps"][1:])]
    return max(steps)
