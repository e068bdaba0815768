"""Code scan of the transistor lane: sweep order, decks, bits and errors by code, beside the model."""

import math

import numpy as np

from pirwave import rxorder

PHASES = 4
TRIMS = 32


class ScanError(ValueError):
    pass


# codes and decks

def sweep_order(phase, steps, next_trims):
    """Every trim of PHASE and trims 0..NEXT_TRIMS-1 of the next phase, in the order the sweep visits them.

    The sweep takes the positions in turn, at each its canonical code (trim below STEPS) and then the
    code of the phase before at the same position (trim + STEPS) when that trim exists.
    """
    if not (0 <= phase < PHASES and 16 <= steps <= 32 and 0 <= next_trims <= steps):
        raise ScanError(f"no scan for phase {phase}, {steps} steps a UI and {next_trims} trims of the next phase")
    wanted = {(phase, t) for t in range(TRIMS)} | {((phase + 1) % PHASES, t) for t in range(next_trims)}
    order = []
    for position in range(phase * steps, phase * steps + 2 * steps):
        p, t = divmod(position % (PHASES * steps), steps)
        for code in ((p, t), ((p - 1) % PHASES, t + steps)):
            if code[1] < TRIMS and code in wanted and code not in order:
                order.append(code)
    if len(order) != len(wanted):
        raise ScanError("the sweep does not reach every code of the scan")
    return order


def split(codes, decks):
    """CODES in DECKS contiguous runs of nearly equal length, each led in by the code before it in the sweep."""
    if not 1 <= decks <= len(codes):
        raise ScanError(f"{len(codes)} codes can't go on {decks} decks")
    size, extra = divmod(len(codes), decks)
    runs, first = [], 0
    for k in range(decks):
        last = first + size + (1 if k < extra else 0)
        runs.append({"lead": codes[first - 1] if first else codes[0], "codes": list(codes[first:last])})
        first = last
    return runs


def switch_times(count, lead, dwell, clock_phase, period):
    """Times at which the code register's inputs take each of COUNT codes, half a period off its clock.

    The first switch is near LEAD and the others follow DWELL apart. CLOCK_PHASE is where the
    register's clock edges fall within a period (they come on every other P0 edge, so a switch half
    a period off stays that far from either).
    """
    if dwell <= 0 or period <= 0 or abs(dwell / period - round(dwell / period)) > 1e-9:
        raise ScanError("the dwell must be a whole number of periods")
    middle = clock_phase % period + period / 2
    first = middle + period * math.ceil((lead - middle) / period)
    return [first + k * dwell for k in range(count)]


def setting_edges(switches, clock_edges, dwell):
    """The register's clock edge that sets each code: the first clock edge after each switch of its inputs."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    found = []
    for at in switches:
        later = clock_edges[clock_edges > at]
        if later.size == 0 or later[0] - at > dwell / 2:
            raise ScanError(f"no clock edge sets the code switched at {at:.4g} s")
        found.append(float(later[0]))
    return found


# bits

def launches(read_edges, p0_edges, phase_edges, ui):
    """Launch of every serial bit that rxorder.serial gives from the words read at READ_EDGES.

    A bit is launched by the rising edge of its slot's phase that opens its sampling cycle, as the
    phase select sees it. Word w is read at a clk200 rising edge clocked by the P0 edge E before it.
    Its q0..q3 were captured at E - 2 periods and its q4..q7 at E - 1 period, and serial quartet q
    holds slots 1 to 3 of group q + 1, captured two periods after its cycle began, and slot 0 of
    group q. PHASE_EDGES holds the rising edges of P0 to P3. Returns one time per serial bit, NaN
    where no edge of the slot's phase lies within half a UI of its place.
    """
    period = 4 * ui
    read_edges = np.asarray(read_edges, dtype=float)
    p0_edges = np.sort(np.asarray(p0_edges, dtype=float))
    if read_edges.size < 2 or len(phase_edges) != PHASES:
        raise ScanError("need two read edges or more and the edges of four phases")
    index = np.searchsorted(p0_edges, read_edges) - 1
    if np.any(index < 0):
        raise ScanError("a word is read before the first P0 edge")
    clocked = p0_edges[index]
    if np.any(read_edges - clocked > period / 2):
        raise ScanError("a read edge lies more than half a period after its P0 edge")
    groups = 2 * read_edges.size
    result = np.full(4 * (groups - 1), np.nan)
    edges = [np.sort(np.asarray(e, dtype=float)) for e in phase_edges]
    for quartet in range(groups - 1):
        word, half = divmod(quartet + 1, 2)
        cycle = clocked[word] - (4 - half) * period
        for slot in range(PHASES):
            near = edges[slot][np.abs(edges[slot] - (cycle + slot * ui)) < ui / 2]
            if near.size == 1:
                result[4 * quartet + slot] = near[0]
    return result


def checked(launch, setting, following, first, last, ui):
    """Mask of the bits a code checks, as the sweep's credit checks them.

    SETTING and FOLLOWING are the P0 edges that clock the word-clock edges setting this code and the
    next one, n UI apart. The bit launched at SETTING still takes the old code, and the one launched
    at FOLLOWING is left to neither, so the code holds the bits launched 1 to n - 1 UI after SETTING.
    It checks them from the FIRST to the LAST-th before the last it holds.
    """
    launch = np.asarray(launch, dtype=float)
    span = int(round((following - setting) / ui))
    final = span - 1 - last
    if not 0 <= first <= final:
        raise ScanError("the code's window is empty")
    position = np.round((launch - setting) / ui)
    mask = (position >= first) & (position <= final)
    # a missing launch among its neighbours inside the window would drop a bit unseen
    near = np.nonzero(mask | ((position >= first - 4) & (position <= final + 4)))[0]
    if near.size and np.isnan(launch[near.min():near.max() + 1]).any():
        raise ScanError("a bit inside a code's window has no launch edge")
    if np.unique(position[mask]).size != mask.sum():
        raise ScanError("two bits of a code's window share a launch")
    return mask


def count(received, flags, sent, mask, offsets):
    """Bits and errors of the masked received bits against SENT at the best of OFFSETS.

    Received bit j is compared with sent bit j + offset; a flagged bit (its output changed near the
    read edge) counts as an error. Returns (bits, errors, offset).
    """
    received = np.asarray(received)
    flags = np.asarray(flags, dtype=bool)
    sent = np.asarray(sent)
    mask = np.asarray(mask, dtype=bool)
    if not (received.shape == flags.shape == mask.shape):
        raise ScanError("received bits, flags and mask differ in length")
    if not (np.isin(received, (0, 1)).all() and np.isin(sent, (0, 1)).all()):
        raise ScanError("bits must be 0 or 1")
    index = np.nonzero(mask)[0]
    if index.size == 0:
        raise ScanError("no bit in the code's window")
    best = None
    for offset in offsets:
        target = index + offset
        if target.min() < 0 or target.max() >= sent.size:
            continue
        errors = int(np.sum((received[index] != sent[target]) | flags[index]))
        if best is None or errors < best[1]:
            best = (int(offset), errors)
    if best is None:
        raise ScanError("no offset puts the code's bits inside the bits sent")
    return int(index.size), best[1], best[0]


# beside the model

def compare(rows, least_bits=32):
    """Each row's verdicts and the differences between transistors and model.

    A row holds phase, trim, bits, errors, model_errors and model_bits. A code passes on transistors
    with no error in LEAST_BITS bits or more, and in the model with no error. Returns the rows with
    'lane' and 'model' verdicts ("pass" or "fail") and the list of differing rows.
    """
    out, differences = [], []
    for row in rows:
        missing = [key for key in ("phase", "trim", "bits", "errors", "model_errors", "model_bits") if key not in row]
        if missing:
            raise ScanError(f"a scan row lacks {', '.join(missing)}")
        if row["bits"] < least_bits:
            raise ScanError(f"phase {row['phase']} trim {row['trim']}: {row['bits']} bits checked, "
                            f"fewer than {least_bits}")
        if row["model_bits"] <= 0 or row["errors"] < 0 or row["model_errors"] < 0:
            raise ScanError(f"phase {row['phase']} trim {row['trim']}: garbled counts")
        verdict = dict(row, lane="pass" if row["errors"] == 0 else "fail",
                       model="pass" if row["model_errors"] == 0 else "fail")
        out.append(verdict)
        if verdict["lane"] != verdict["model"]:
            differences.append(verdict)
    return out, differences


def serial_flags(violations, phase):
    """Violation flags of the words in the serial order of PHASE."""
    return np.array(rxorder.serial(np.asarray(violations).astype(int).tolist(), phase), dtype=bool)
