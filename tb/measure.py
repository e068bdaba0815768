"""Figures and checks of the logic bench that need no simulator."""

LANES = 16
RESOLVED = set("01")

# waits of the training and wake in the case that train() runs; a miss reports the wait
TRAIN_WAIT_US = 40.0
WAKE_WAIT_US = 20.0

STATUS_NAMES = {
    1: "training or wake running",
    2: "link up",
    3: "link up, some lanes failed",
    4: "lock time-out",
    5: "datapath time-out",
    6: "no passing window",
    7: "word alignment failed",
    8: "verify failed",
    9: "idle",
    10: "link lost, waking",
}


# outcome of the N measurement, register 0x07 bits 2..0
CAL_OUTCOMES = {
    0: "not run",
    1: "running",
    2: "measured",
    3: "out of range",
    4: "never flipped",
    5: "toggle time-out",
}
SCANS = 5
NEVER_FLIPPED = 32


def _register(value):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << 32:
        raise ValueError(f"a register reads 32 bits, not {value!r}")
    return value


def calibration_fields(value):
    """Register 0x07 as outcome, the scan it ended in, the rounded N (signed) and the local cycles."""
    value = _register(value)
    if value & 0x88:
        raise ValueError(f"register 0x07 reads {value:#010x}: bits 3 and 7 are unused")
    outcome = value & 0x7
    scan = value >> 4 & 0x7
    if outcome not in CAL_OUTCOMES or scan >= SCANS:
        raise ValueError(f"register 0x07 reads {value:#010x}: outcome {outcome}, scan {scan}")
    result = value >> 8 & 0xFF
    return {
        "outcome": outcome,
        "outcome_name": CAL_OUTCOMES[outcome],
        "scan": scan,
        "result": result - 256 if result & 0x80 else result,
        "cycles": value >> 16,
    }


def scan_codes(value):
    """Register 0x08 as t0 to t4, six bits each, None for a scan that never flipped."""
    value = _register(value)
    if value >> 6 * SCANS:
        raise ValueError(f"register 0x08 reads {value:#010x}: bits above 29 are unused")
    codes = fields(value, 6, SCANS)
    if any(code > NEVER_FLIPPED for code in codes):
        raise ValueError(f"register 0x08 reads {value:#010x}: a code above {NEVER_FLIPPED}")
    return [None if code == NEVER_FLIPPED else code for code in codes]


def span_us(start_ps, end_ps):
    """Time from START_PS to END_PS in microseconds; both must be known and in order."""
    if start_ps is None or end_ps is None:
        raise ValueError("an event time is missing")
    if end_ps < start_ps:
        raise ValueError(f"end {end_ps} ps lies before start {start_ps} ps")
    return (end_ps - start_ps) / 1e6


def is_unknown(text):
    """True when a value printed as 0/1/x/z characters holds anything but 0 and 1."""
    text = str(text).strip()
    if not text:
        raise ValueError("empty value")
    return not set(text) <= RESOLVED


def unknown_outputs(samples):
    """Number of outputs with at least one unknown bit in any of their samples.

    SAMPLES maps an output name to the strings read from it, so an output that was x once and
    known ever after still counts.
    """
    if not samples:
        raise ValueError("no outputs were sampled")
    count = 0
    for name, values in samples.items():
        if not values:
            raise ValueError(f"output {name} was never sampled")
        if any(is_unknown(v) for v in values):
            count += 1
    return count


SIDEBAND_NEXT = {"00": "01", "01": "11", "11": "10"}


def sideband_errors(values):
    """Steps of the sideband that are neither the next mode in Gray order nor a jump to idle.

    VALUES are the successive values of the two wires as strings, starting from reset.
    """
    errors = []
    for before, after in zip(values, values[1:]):
        if after not in ("00", SIDEBAND_NEXT.get(before)):
            errors.append(f"{before} to {after}")
    return errors


def field(value, lane, width):
    return (value >> (width * lane)) & ((1 << width) - 1)


def fields(value, width, count=LANES):
    mask = (1 << width) - 1
    return [(value >> (width * k)) & mask for k in range(count)]


def pack(values, width):
    word = 0
    for k, v in enumerate(values):
        if not 0 <= v < (1 << width):
            raise ValueError(f"lane {k} value {v} does not fit {width} bits")
        word |= v << (width * k)
    return word


class BitDelay:
    """Delays one lane's serial stream by whole bits (0 to 16), bit 0 of a byte first in time."""

    def __init__(self, bits):
        if not 0 <= bits <= 16:
            raise ValueError(f"delay of {bits} bits is out of range")
        self.bits = bits
        self.history = 0

    def __call__(self, byte):
        self.history = (self.history >> 8) | (byte << 16)
        return (self.history >> (16 - self.bits)) & 0xFF


class WordChecker:
    """Compares valid received words with the words handed to TX, in order.

    Each run of valid words is placed by its first word, which must be one that TX sent; every
    later word of the run must be the next one sent. A run restarts after valid drops, so a wake
    may move the latency but may never hand over a torn or stale word as valid. MASK leaves out
    the lanes that training flagged.
    """

    def __init__(self, mask=(1 << 256) - 1):
        self.mask = mask
        self.index = {}
        self.expected = None
        self.checked = 0
        self.errors = 0
        self.runs = 0
        self.first_error = None

    def sent(self, number, word):
        self.index.setdefault(word & self.mask, number)

    def received(self, valid, word=None, time_ps=None):
        if not valid:
            self.expected = None
            return
        self.checked += 1
        if word is not None:
            word &= self.mask
        if self.expected is None:
            self.runs += 1
            number = self.index.get(word)
            if number is None:
                self._error(time_ps, "first valid word was never sent")
                return
            self.expected = number + 1
            return
        number = self.index.get(word)
        if number != self.expected:
            self._error(time_ps, f"word {number} where {self.expected} was due")
            self.expected = None if number is None else number + 1
            return
        self.expected += 1

    def _error(self, time_ps, text):
        self.errors += 1
        if self.first_error is None:
            self.first_error = (time_ps, text)


def training_figures(report):
    """train() figures from the report of the wake_retained case.

    A training or wake that never brought link_up gives its wait (TRAIN_WAIT_US, WAKE_WAIT_US) as
    its time, which is past both limits, with trained or woken 0. A wake is not tried when
    training missed. Raises ValueError for a report that is not a dict of figures.
    """
    if not isinstance(report, dict) or not isinstance(report.get("figures", {}), dict):
        raise ValueError("the case report is not a dict with figures")
    figures = report.get("figures", {})
    train_us = figures.get("train_us")
    wake_us = figures.get("wake_us")
    for name, value in (("train_us", train_us), ("wake_us", wake_us)):
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0):
            raise ValueError(f"{name} in the case report is not a time: {value!r}")
    status = report.get("status")
    code = status.get("status") if isinstance(status, dict) else None
    return {
        "trained": int(train_us is not None),
        "woken": int(wake_us is not None),
        "train_us": float(train_us) if train_us is not None else TRAIN_WAIT_US,
        "wake_us": float(wake_us) if wake_us is not None else WAKE_WAIT_US,
        "status": code,
        "status_name": STATUS_NAMES.get(code, "not read") if code is not None else "not read",
    }
