"""Lane figures from transistor waveforms: eye width, RTL-like sampling, bit comparison and energy."""

import numpy as np

from pirwave.waves import crossings


def _window(time, value, start, stop):
    """The part of a waveform between START and STOP, with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal vectors of two points or more")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise ValueError("garbled waveform")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g}..{stop:.4g} s is outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, value)
    return t, v


def band_intervals(time, value, threshold):
    """Intervals (start, stop) in which |value| <= threshold, exact for a piecewise-linear trace."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float)
    t0, t1, v0, v1 = t[:-1], t[1:], v[:-1], v[1:]
    slope = v1 - v0
    flat = slope == 0
    safe = np.where(flat, 1.0, slope)

    # share of each segment spent inside the band
    s_low = (-threshold - v0) / safe
    s_high = (threshold - v0) / safe
    lo = np.clip(np.minimum(s_low, s_high), 0.0, 1.0)
    hi = np.clip(np.maximum(s_low, s_high), 0.0, 1.0)
    flat_in = flat & (np.abs(v0) <= threshold)
    lo = np.where(flat, 0.0, lo)
    hi = np.where(flat, np.where(flat_in, 1.0, 0.0), hi)
    keep = hi > lo
    starts = t0[keep] + lo[keep] * (t1[keep] - t0[keep])
    stops = t0[keep] + hi[keep] * (t1[keep] - t0[keep])
    return _merge(starts, stops)


def _merge(starts, stops):
    if starts.size == 0:
        return np.empty((0, 2))
    order = np.argsort(starts, kind="stable")
    starts, stops = starts[order], stops[order]
    reach = np.maximum.accumulate(stops)
    new = np.ones(starts.size, dtype=bool)
    new[1:] = starts[1:] > reach[:-1]
    first = np.nonzero(new)[0]
    last = np.append(first[1:] - 1, starts.size - 1)
    return np.column_stack([starts[first], reach[last]])


def eye_opening(time, diff, ui, start, stop, threshold=0.05):
    """Horizontal eye opening of DIFF folded at UI over START..STOP, and the phase of its centre.

    A phase is open when every trace folded onto it lies outside +-threshold, so the opening runs
    between the eye's inner edges. Returns (width, centre) in seconds, centre in [0, ui).
    """
    t, v = _window(time, diff, start, stop)
    intervals = band_intervals(t, v, threshold)
    if np.any(intervals[:, 1] - intervals[:, 0] >= ui):
        return 0.0, 0.0
    if intervals.shape[0] < 2:
        raise ValueError("fewer than two transitions in the window: no eye to measure")

    # fold onto one UI, splitting intervals that wrap
    phase = np.mod(intervals[:, 0], ui)
    end = phase + intervals[:, 1] - intervals[:, 0]
    wraps = end > ui
    starts = np.concatenate([phase, np.zeros(wraps.sum())])
    stops = np.concatenate([np.minimum(end, ui), end[wraps] - ui])
    folded = _merge(starts, stops)

    # largest gap on the circle
    gaps = np.append(folded[1:, 0] - folded[:-1, 1], folded[0, 0] + ui - folded[-1, 1])
    best = int(np.argmax(gaps))
    width = float(gaps[best])
    if width <= 0:
        return 0.0, 0.0
    centre = float(np.mod(folded[best, 1] + width / 2, ui))
    return width, centre


def rising_edges(time, clock, level):
    edges = crossings(time, clock, level, +1)
    if edges.size == 0:
        raise ValueError("the clock never rises")
    return edges


def sample_words(time, outputs, edges, level, setup, hold):
    """Sample each output at each clock edge as a flop would.

    Returns (bits, violations), both shaped (edges, outputs). A violation marks an output that
    crosses LEVEL within SETUP before or HOLD after the edge.
    """
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("no clock edges to sample on")
    if edges[0] - setup < time[0] or edges[-1] + hold > time[-1]:
        raise ValueError("a clock edge lies too close to the end of the waveform")
    bits = np.zeros((edges.size, len(outputs)), dtype=np.int8)
    violations = np.zeros((edges.size, len(outputs)), dtype=bool)
    for k, wave in enumerate(outputs):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise ValueError(f"output {k} is garbled")
        bits[:, k] = np.interp(edges, time, wave) > level
        changes = crossings(time, wave, level)
        first = np.searchsorted(changes, edges - setup, side="left")
        after = np.searchsorted(changes, edges + hold, side="right")
        violations[:, k] = after > first
    return bits, violations


def align(received, sent, offsets, first_valid=0, violations=None, minimum=16):
    """Compare RECEIVED bit j with SENT bit j + offset, for the offset with fewest errors.

    Only sent bits from FIRST_VALID on are compared. A flagged violation counts as an error.
    Ties go to the earliest offset in OFFSETS. Returns (offset, errors, compared, wrong), with
    WRONG the received indices in error at the chosen offset.
    """
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    flags = np.zeros(received.size, dtype=bool) if violations is None else np.asarray(violations, dtype=bool)
    if flags.shape != received.shape:
        raise ValueError("violation flags and received bits differ in length")
    if not (np.isin(received, (0, 1)).all() and np.isin(sent, (0, 1)).all()):
        raise ValueError("bits must be 0 or 1")

    best = None
    index = np.arange(received.size)
    for offset in offsets:
        target = index + offset
        use = (target >= first_valid) & (target < sent.size)
        compared = int(use.sum())
        if compared < minimum:
            continue
        bad = use & ((received != sent[np.clip(target, 0, sent.size - 1)]) | flags)
        errors = int(bad.sum())
        if best is None or errors < best[1]:
            best = (int(offset), errors, compared, np.nonzero(bad)[0])
    if best is None:
        raise ValueError(f"no offset compares {minimum} bits or more")
    return best


def energy(time, current, volts, start, stop):
    """Energy drawn from a supply of VOLTS over START..STOP; CURRENT is positive out of the supply."""
    t, i = _window(time, current, start, stop)
    return float(volts * np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def level_drift(time, value, start, stop, period):
    """Change of VALUE over START..STOP, as the mean over its last PERIOD less the mean over its first.

    Averaging over one period keeps a loop's ripple out of the drift.
    """
    if period <= 0 or stop - start < 2 * period:
        raise ValueError("the window must hold two averaging periods")
    first = _mean(time, value, start, start + period)
    last = _mean(time, value, stop - period, stop)
    return last - first


def _mean(time, value, start, stop):
    t, v = _window(time, value, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def time_below(time, value, level, start, stop):
    """Time within START..STOP that VALUE spends below LEVEL, exact for a piecewise-linear trace."""
    t, v = _window(time, value, start, stop)
    t0, t1, v0, v1 = t[:-1], t[1:], v[:-1] - level, v[1:] - level
    below = np.where((v0 < 0) & (v1 < 0), t1 - t0, 0.0)
    crossing = (v0 < 0) != (v1 < 0)
    share = np.where(crossing, v0 / np.where(v0 == v1, 1.0, v0 - v1), 0.0)
    part = np.where(v0 < 0, share, 1.0 - share) * (t1 - t0)
    return float(np.sum(below) + np.sum(np.where(crossing, part, 0.0)))


def clock_spacing(edges):
    """Smallest and largest spacing of the merged, sorted rising EDGES of the four SA clocks."""
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size < 5:
        raise ValueError("too few SA clock edges for their spacing")
    steps = np.diff(edges)
    return float(steps.min()), float(steps.max())


def pair_spacing(edges, start, stop):
    """Spacing from each clock's rising edges to the next clock's, for a ring of clocks.

    EDGES holds one array of rising edges per clock, in ring order. For every edge of clock k within
    START..STOP the step to the first later edge of clock k + 1 (the last clock wraps to the first)
    is taken. Returns one (mean, smallest, largest) per pair, in seconds.
    """
    if len(edges) < 2:
        raise ValueError("a ring needs two clocks or more")
    result = []
    for k, own in enumerate(edges):
        own = np.sort(np.asarray(own, dtype=float))
        following = np.sort(np.asarray(edges[(k + 1) % len(edges)], dtype=float))
        if not (np.all(np.isfinite(own)) and np.all(np.isfinite(following))):
            raise ValueError("garbled clock edges")
        own = own[(own >= start) & (own <= stop)]
        index = np.searchsorted(following, own, side="right")
        keep = index < following.size
        steps = following[index[keep]] - own[keep]
        if steps.size < 2:
            raise ValueError(f"too few edges of clocks {k} and {(k + 1) % len(edges)} for their spacing")
        result.append((float(steps.mean()), float(steps.min()), float(steps.max())))
    return result


def phase_offsets(edges, start, stop, period):
    """Each later phase's offset from phase 0, one row for every phase-0 edge within START..STOP.

    EDGES holds one array of rising edges per phase, phase 0 first. A later phase is taken at its
    first edge after the phase-0 edge; a row is kept only if every later phase comes within PERIOD
    of it and by STOP. Returns the phase-0 edge times and the offsets (rows by edge, columns by
    phase 1 on), in seconds.
    """
    if len(edges) < 2:
        raise ValueError("phase offsets need two phases or more")
    if not period > 0:
        raise ValueError("the period must be positive")
    phases = [np.sort(np.asarray(own, dtype=float)) for own in edges]
    if not all(np.all(np.isfinite(own)) for own in phases):
        raise ValueError("garbled phase edges")
    times, rows = [], []
    for at in phases[0][(phases[0] >= start) & (phases[0] <= stop)]:
        row = []
        for later in phases[1:]:
            index = np.searchsorted(later, at, side="right")
            if index == later.size or later[index] > min(at + period, stop):
                break
            row.append(later[index] - at)
        if len(row) == len(phases) - 1:
            times.append(at)
            rows.append(row)
    if not rows:
        raise ValueError("no phase-0 edge in the window has every later phase after it")
    return np.array(times), np.array(rows)


def settled_offsets(offsets, count):
    """Mean of the last COUNT rows of OFFSETS, which must hold more rows than that."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 2 or offsets.shape[1] < 1:
        raise ValueError("offsets must be rows of one or more phases")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("garbled phase offsets")
    if count < 1 or offsets.shape[0] <= count:
        raise ValueError(f"{offsets.shape[0]} rows leave none before the last {count}")
    return offsets[-count:].mean(axis=0)


def spacing_errors(offsets, reference):
    """For each row of OFFSETS, its largest difference from the REFERENCE row, with its sign."""
    offsets = np.asarray(offsets, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if offsets.ndim != 2 or reference.shape != offsets.shape[1:] or offsets.shape[0] == 0:
        raise ValueError("offsets must be rows as long as the reference")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(reference))):
        raise ValueError("garbled phase offsets")
    deviation = offsets - reference
    worst = np.argmax(np.abs(deviation), axis=1)
    return deviation[np.arange(offsets.shape[0]), worst]


def settling_time(times, errors, tolerance):
    """Time of the first row from which every error stays within TOLERANCE either way."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1 or times.size == 0:
        raise ValueError("one time per error")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))) or np.any(np.diff(times) <= 0):
        raise ValueError("garbled settling record")
    if not tolerance > 0:
        raise ValueError("the tolerance must be positive")
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if outside.size and outside[-1] == errors.size - 1:
        raise ValueError("the last row is still outside the tolerance")
    return float(times[outside[-1] + 1] if outside.size else times[0])


SUPPLY_PARTS = ("vtx", "vrep", "vrx", "vph", "vck", "vrk", "vcb", "vdl")


def lane_energy(parts, bits, lanes=16):
    """One lane's energy per bit, in J, from the energy each supply drew over BITS bits.

    vrep and vrk feed the victim's (or the clock lane's) repeaters and their neighbour pair's alike,
    so half of each is the lane's. vph drives the TX clocks of the data lane and of the clock lane
    alike, so half is the data lane's and the other half is the clock lane's. The clock lane, its
    TX clocks, the clock buffer and the DLL are shared by LANES lanes.
    """
    missing = [name for name in SUPPLY_PARTS if name not in parts]
    if missing:
        raise ValueError(f"no energy for {', '.join(missing)}")
    if bits <= 0 or lanes <= 0:
        raise ValueError("bits and lanes must be positive")
    result = {
        "tx": parts["vtx"],
        "repeaters": parts["vrep"] / 2,
        "rx": parts["vrx"],
        "phase_clocks": parts["vph"] / 2 + parts["vph"] / 2 / lanes,
        "clock": (parts["vck"] + parts["vrk"] / 2 + parts["vcb"] + parts["vdl"]) / lanes,
    }
    result = {name: value / bits for name, value in result.items()}
    result["total"] = sum(result.values())
    return result


def model_error_pct(model, transistor):
    """|MODEL - TRANSISTOR| over TRANSISTOR, in per cent."""
    if not (np.isfinite(model) and np.isfinite(transistor)) or model < 0:
        raise ValueError("eye widths must be finite and not negative")
    if transistor <= 0:
        raise ValueError("the transistor eye is closed, so there is no agreement to state")
    return float(abs(model - transistor) / transistor * 100)


def wrap(value, period):
    """VALUE moved by whole periods into -period/2 .. period/2."""
    return (np.asarray(value, dtype=float) + period / 2) % period - period / 2


def mean_crossing(time, diff, ui, start, stop):
    """Phase (0 to UI) of the mean zero crossing of DIFF within START..STOP, averaged on the circle."""
    t, v = _window(time, diff, start, stop)
    edges = crossings(t, v, 0.0)
    if edges.size < 2:
        raise ValueError("fewer than two data crossings in the window")
    turn = np.exp(2j * np.pi * edges / ui)
    mean = np.mean(turn)
    if abs(mean) < 1e-6:
        raise ValueError("the data crossings spread evenly over the UI: no mean crossing")
    return float(np.angle(mean) / (2 * np.pi) * ui % ui)


def sa_positions(time, diff, clocks, ui, start, stop, setup, hold, threshold=0.05):
    """Where each SA samples against the data at its input, over START..STOP.

    CLOCKS holds each SA's rising clock edges; SETUP and HOLD are the SA's window about its clock
    edge (the window runs from edge - SETUP to edge + HOLD, so a negative SETUP starts it after the
    edge). For each SA, returns a dict of:
      position: its clock edge after the mean data crossing, averaged on the circle (0 to UI),
      wander: peak to peak of its clock edges against that crossing,
      early, late: the least room, over its edges, between its window and the crossing band on
        either side, the band being where |DIFF| <= THRESHOLD folded at the UI (negative inside it).
    All in seconds.
    """
    if not np.isfinite(setup) or not np.isfinite(hold) or setup + hold <= 0:
        raise ValueError("the SA window must be finite and wider than zero")
    crossing = mean_crossing(time, diff, ui, start, stop)
    width, centre = eye_opening(time, diff, ui, start, stop, threshold)
    result = []
    for k, edges in enumerate(clocks):
        edges = np.asarray(edges, dtype=float)
        if not np.all(np.isfinite(edges)):
            raise ValueError(f"garbled clock edges of SA {k}")
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size < 2:
            raise ValueError(f"SA {k} has fewer than two clock edges in the window")
        after = wrap(edges - crossing, ui)
        mean = float(np.angle(np.mean(np.exp(2j * np.pi * after / ui))) / (2 * np.pi) * ui)
        spread = wrap(after - mean, ui)
        from_centre = wrap(edges - centre, ui)
        result.append({
            "position": mean % ui,
            "wander": float(np.ptp(spread)),
            "early": float(np.min(from_centre - setup) + width / 2),
            "late": float(width / 2 - np.max(from_centre + hold)),
        })
    return result


def position_error(transistor, model, ui):
    """(worst SA, its signed error): transistor minus model position, wrapped to within half a UI."""
    if len(transistor) != len(model) or not transistor:
        raise ValueError("one position per SA on both sides")
    errors = [float(wrap(a - b, ui)) for a, b in zip(transistor, model)]
    worst = int(np.argmax(np.abs(errors)))
    return worst, errors[worst]
