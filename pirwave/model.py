"""Edge-timing model of a pirwave lane, its forwarded clock and the DLL, bit by bit."""

import bisect
import json
import math
import random
from pathlib import Path

from pirwave import rxorder
from pirwave.prbs import prbs7, prbs9

UI_PS = 625.0
PERIOD_PS = 4 * UI_PS
WORD_PS = 8 * UI_PS
# line rates the model is characterised at: 1.6 Gb/s, and 2.0 Gb/s for the stretch bench
UI_CHOICES_PS = (625.0, 500.0)
TRIMS = 32
PHASES = 4
THRESHOLD_MV = 50.0

# a forwarded-clock gap longer than this many periods counts as a lost edge
GAP_PERIODS = 1.5

# random jitter is taken at +-Q sigma, the Q of a 1e-12 error rate
Q_1E12 = 7.03

# history kept behind the latest sample, in words
KEEP_WORDS = 40

FAULTS = ("stuck0", "stuck1", "silent", "no_window")
CLOCK_FAULTS = ("never_lock", "two_periods")

# a DLL that never locked has no lock time or phases, and maybe no P0 either
NEVER_LOCKED = ("dll_lock_ns", "dll_settle_ns", "dll_phase_ps", "dll_p0_ps")

# key: (length or None for a scalar, unit); every table must hold all of them
FIELDS = {
    "ui_ps": (None, "ps"),
    "stage_vctl_v": (None, "V"),
    "tx_launch_ps": (4, "ps"),
    "route_ps": (None, "ps"),
    "rise_fall_ps": (None, "ps"),
    "isi_ps": (8, "ps"),
    "xtalk_same_ps": (None, "ps"),
    "xtalk_opposite_ps": (None, "ps"),
    "xtalk_width_ps": (None, "ps"),
    "xtalk_offset_ps": (None, "ps"),
    "edge_band_ps": (None, "ps"),
    "clock_launch_ps": (None, "ps"),
    "clock_route_ps": (None, "ps"),
    "dll_p0_ps": (None, "ps"),
    "dll_phase_ps": (4, "ps"),
    "dll_lock_ns": (None, "ns"),
    "dll_settle_ns": (None, "ns"),
    "trim_ps": (TRIMS, "ps"),
    "trim_offset_ps": (4, "ps"),
    "trim_steps_per_ui": (None, "steps"),
    "trim_supply_ps_per_mv": (None, "ps/mV"),
    "retime_clock_ps": (None, "ps"),
    "retime_setup_ps": (None, "ps"),
    "sa_setup_ps": (None, "ps"),
    "sa_hold_ps": (None, "ps"),
    "sa_clk_to_q_ps": (None, "ps"),
}


class TableError(ValueError):
    pass


class Tables(dict):
    """The characterised figures of one corner, by the names of FIELDS, plus 'corner' and 'generated_by'."""

    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError as missing:
            raise AttributeError(name) from missing


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"table entry {name} is not a finite number: {value!r}")
    return float(value)


def check_ui(ui_ps):
    """UI_PS as a float, when the model can run at it."""
    if isinstance(ui_ps, bool) or not isinstance(ui_ps, (int, float)) or float(ui_ps) not in UI_CHOICES_PS:
        raise TableError(f"ui_ps is {ui_ps!r}, the model runs at {' or '.join(f'{u:g}' for u in UI_CHOICES_PS)} ps")
    return float(ui_ps)


def period_ps(tables):
    """The 4-UI period of the phases and the forwarded clock, in ps."""
    return 4 * tables["ui_ps"]


def word_ps(tables):
    """The 8-UI period of the TX word clock, in ps."""
    return 8 * tables["ui_ps"]


def check_tables(raw):
    """A Tables from a mapping, refusing a missing, garbled or implausible entry."""
    if not isinstance(raw, dict):
        raise TableError("the tables must be a JSON object")
    missing = [name for name in FIELDS if name not in raw]
    if missing:
        raise TableError(f"the tables lack {', '.join(missing)}")
    for name in ("corner", "generated_by"):
        if not isinstance(raw.get(name), str) or not raw[name]:
            raise TableError(f"the tables need a '{name}' string")
    tables = Tables(corner=raw["corner"], generated_by=raw["generated_by"])
    for name, (length, _) in FIELDS.items():
        value = raw[name]
        if value is None and name in NEVER_LOCKED and raw["dll_lock_ns"] is None:
            tables[name] = None
        elif length is None:
            tables[name] = _number(name, value)
        else:
            if not isinstance(value, list) or len(value) != length:
                raise TableError(f"table entry {name} must be a list of {length} numbers")
            tables[name] = [_number(f"{name}[{k}]", v) for k, v in enumerate(value)]
    for name, value in raw.items():
        if name not in tables:
            tables[name] = value

    # plausibility: a swapped or mis-scaled table must not pass
    check_ui(tables["ui_ps"])
    trim = tables["trim_ps"]
    if any(b <= a for a, b in zip(trim, trim[1:])):
        raise TableError("trim_ps must rise with the code")
    phases = tables["dll_phase_ps"]
    if phases is not None and (phases[0] != 0.0 or any(b <= a for a, b in zip(phases, phases[1:]))
                               or phases[-1] >= period_ps(tables)):
        raise TableError("dll_phase_ps must start at 0 and rise within one period")
    launch = tables["tx_launch_ps"]
    if any(b <= a for a, b in zip(launch, launch[1:])):
        raise TableError("tx_launch_ps must rise with the bit position")
    if tables["trim_steps_per_ui"] != round(tables["trim_steps_per_ui"]) or tables["trim_steps_per_ui"] < 1:
        raise TableError("trim_steps_per_ui must be a positive whole number")
    tables["trim_steps_per_ui"] = int(tables["trim_steps_per_ui"])
    for name in ("route_ps", "clock_launch_ps", "clock_route_ps", "dll_lock_ns", "sa_clk_to_q_ps", "retime_clock_ps",
                 "xtalk_width_ps"):
        if tables[name] is not None and tables[name] <= 0:
            raise TableError(f"{name} must be positive")
    if tables["dll_lock_ns"] is not None and tables["dll_settle_ns"] < tables["dll_lock_ns"]:
        raise TableError("dll_settle_ns must not come before dll_lock_ns")
    for name in ("edge_band_ps", "trim_supply_ps_per_mv"):
        if tables[name] < 0:
            raise TableError(f"{name} must not be negative")
    if tables["sa_setup_ps"] + tables["sa_hold_ps"] < 0:
        raise TableError("sa_setup_ps + sa_hold_ps is negative: setup and hold look swapped in sign")
    return tables


def load_tables(path):
    path = Path(path)
    try:
        raw = json.loads(path.read_text())
    except FileNotFoundError as missing:
        raise TableError(f"no model tables at {path}") from missing
    except json.JSONDecodeError as garbled:
        raise TableError(f"{path} is not JSON: {garbled}") from garbled
    return check_tables(raw)


def save_tables(tables, path):
    checked = check_tables(dict(tables))
    ordered = {"generated_by": checked["generated_by"], "corner": checked["corner"]}
    ordered.update({name: checked[name] for name in FIELDS})
    ordered.update({k: v for k, v in checked.items() if k not in ordered})
    Path(path).write_text(json.dumps(ordered, indent=1) + "\n")


# edges at the SA input

class Line:
    """Bits of one lane on their way to the SA input: values, nominal and actual boundary arrivals.

    Bit n starts at its boundary, where the line changes when bit n differs from bit n - 1. The
    arrival of that edge is the TX launch of its position, the route, half the rise/fall
    difference, the ISI of the previous run and the aggressor's push.
    """

    def __init__(self, tables, aggressor_seed=0x1FF, offset_ps=0.0):
        self.tables = tables
        self.offset = offset_ps
        self.values = []
        self.nominal = []
        self.arrival = []
        self.edge = []
        self.last = 0
        self.run = 8
        self.aggressor = prbs9(511, seed=aggressor_seed)
        self.aggressor_index = 0
        self.aggressor_last = int(self.aggressor[-1])
        self.dropped = 0

    def push(self, launch_ps, value):
        t = self.tables
        nominal = launch_ps + t["route_ps"] + self.offset
        value = int(value) & 1

        aggressor = int(self.aggressor[self.aggressor_index])
        self.aggressor_index = (self.aggressor_index + 1) % self.aggressor.size
        aggressor_moves = aggressor != self.aggressor_last
        self.aggressor_last = aggressor

        if value != self.last:
            direction = 1 if value else -1
            at = nominal + direction * t["rise_fall_ps"] / 2 + t["isi_ps"][min(self.run, 8) - 1]
            if aggressor_moves:
                same = (1 if aggressor else -1) == direction
                weight = max(0.0, 1.0 - abs(t["xtalk_offset_ps"]) / t["xtalk_width_ps"])
                at += weight * (t["xtalk_same_ps"] if same else t["xtalk_opposite_ps"])
            self.edge.append(True)
            self.run = 1
        else:
            at = nominal
            self.edge.append(False)
            self.run += 1
        self.values.append(value)
        self.nominal.append(nominal)
        self.arrival.append(at)
        self.last = value

    def forget(self, before_ps):
        """Drop bits whose boundary lies well before BEFORE_PS, keeping the lists short."""
        cut = bisect.bisect_left(self.nominal, before_ps) - 4
        if cut > 256:
            del self.values[:cut], self.nominal[:cut], self.arrival[:cut], self.edge[:cut]
            self.dropped += cut

    def sample(self, low_ps, high_ps):
        """(value, clean) of the line between LOW_PS and HIGH_PS; not clean when an edge lies strictly inside."""
        m = bisect.bisect_right(self.nominal, high_ps) - 1
        value = 0
        clean = True
        first = max(0, m - 3)
        if first > 0:
            value = self.values[first - 1]
        for j in range(first, min(len(self.values), m + 3)):
            at = self.arrival[j]
            if at <= low_ps:
                value = self.values[j]
            elif self.edge[j] and at < high_ps:
                clean = False
        return value, clean


def launch_time(tables, t_ps, k):
    """TX launch of bit K (0..7) of the word latched at the clk_tx rising edge at T_PS."""
    return t_ps + tables["tx_launch_ps"][k % 4] + period_ps(tables) * (k // 4)


# retime and capture

def retime_ui(trim):
    """UIs from an SA's own phase to its retime edge, by the rule that rxorder states."""
    rule = getattr(rxorder, "retime_ui", None)
    return int(rule(trim)) if rule else 3


def capture_delay(slot, trim, period=PERIOD_PS):
    """Time from the P0 edge that opens a sampling cycle to the P0 edge that captures SLOT's bit.

    The retime edge is the undelayed phase RETIME_UI UIs after the slot's own. A bit retimed on
    P0 or P1 is latched again on P2, and every bit is captured on the next P0 edge after that.
    """
    retime = slot + retime_ui(trim)
    latched = retime if retime % PHASES in (2, 3) else retime + (2 - retime % PHASES) % PHASES
    return period * (latched // PHASES + 1)


class LaneModel:
    """One data lane: TX launch, route, SA sampling, retime and capture."""

    def __init__(self, tables, lane=0, seed=1, jitter_ps=0.0, supply_noise_mv=0.0, fault=None, clock=None,
                 code_in_force=False):
        self.tables = tables if isinstance(tables, Tables) else check_tables(tables)
        self.lane = lane
        self.jitter = float(jitter_ps)
        self.supply = float(supply_noise_mv) * self.tables["trim_supply_ps_per_mv"]
        if self.jitter < 0 or self.supply < 0:
            raise ValueError("jitter and supply noise must not be negative")
        self.fault = _check_lane_fault(fault)
        self.clock = clock
        self.random = random.Random((seed << 8) ^ lane)
        self.period = period_ps(self.tables)
        offset = self.fault[1] if isinstance(self.fault, tuple) and self.fault[0] == "offset_ps" else 0.0
        self.line = Line(self.tables, aggressor_seed=(0x1FF - lane) or 1, offset_ps=offset)
        self.stats = {"samples": 0, "random": 0}
        self.code_in_force = bool(code_in_force)
        self.codes = []

    def send(self, t_ps, bits8):
        if self.fault == "silent":
            bits8 = 0
        for k in range(8):
            self.line.push(launch_time(self.tables, t_ps, k), (int(bits8) >> k) & 1)

    def receive(self, t_ps, phase, trim):
        if self.fault == "stuck0":
            return 0
        if self.fault == "stuck1":
            return 0xFF
        if not (0 <= phase < PHASES and 0 <= trim < TRIMS):
            raise ValueError(f"code out of range: phase {phase}, trim {trim}")
        self.line.forget(t_ps - KEEP_WORDS * word_ps(self.tables))
        self._note_code(t_ps, phase, trim)
        # the oldest bit of the word was sampled in the cycle three periods back
        locked = self.clock is None or (self.clock.phases_valid(t_ps - 3 * self.period)
                                        and self.clock.phases_valid(t_ps))
        word = 0
        for group, capture in enumerate((t_ps - 2 * self.period, t_ps - self.period)):
            for k in range(PHASES):
                if not locked:
                    bit = None
                elif self.code_in_force:
                    bit = self._decide_in_force(capture, k)
                else:
                    bit = self._decide(capture, k, phase, trim)
                if bit is None:
                    bit = self.random.getrandbits(1)
                    self.stats["random"] += 1
                self.stats["samples"] += 1
                word |= bit << (PHASES * group + k)
        return word

    def _note_code(self, t_ps, phase, trim):
        """Keep the codes given, each in force from the first call that gave it.

        The first code is taken as in force since the start, because the lane held it from reset.
        """
        if not self.codes:
            self.codes.append((-math.inf, phase, trim))
        elif (phase, trim) != self.codes[-1][1:]:
            if t_ps < self.codes[-1][0]:
                raise ValueError("receive() must be called in time order")
            self.codes.append((t_ps, phase, trim))
            if len(self.codes) > 64:
                del self.codes[:32]

    def code_at(self, t_ps):
        """The (phase, trim) in force at T_PS, or None before the oldest code kept.

        A code given at a clk_dp edge reaches the phase select only after its flops switch, so a
        phase edge at that very instant still takes the code before it. The clock model's P0 edges
        are exactly periodic, so slot 0's phase edge falls on the call's own edge.
        """
        index = bisect.bisect_left(self.codes, (t_ps, -1, -1)) - 1
        return self.codes[index][1:] if index >= 0 else None

    def _decide_in_force(self, capture_ps, k):
        """SA k's bit in the group captured at CAPTURE_PS, taken with the code in force when its phase
        edge entered the phase select, or None when no code fits.

        A code fits when the phase edge that its own slot and capture timing point to comes while
        that code is in force; the newest code that fits is taken.
        """
        for index in range(len(self.codes) - 1, -1, -1):
            _, phase, trim = self.codes[index]
            slot = rxorder.slot_of(k, phase)
            edge = capture_ps - capture_delay(slot, trim, self.period) + self.tables["dll_phase_ps"][slot]
            if self.code_at(edge) == (phase, trim):
                return self._decide(capture_ps, k, phase, trim)
            if self.codes[index][0] < capture_ps - 3 * self.period:
                break
        return None

    def sampling_instant(self, base_ps, sense_amplifier, phase, trim):
        """SA clock edge of the sampling cycle opened by the P0 edge at BASE_PS."""
        t = self.tables
        slot = rxorder.slot_of(sense_amplifier, phase)
        return base_ps + t["dll_phase_ps"][slot] + t["trim_ps"][trim] + t["trim_offset_ps"][sense_amplifier]

    def _decide(self, capture_ps, k, phase, trim):
        """SA k's bit in the group captured at CAPTURE_PS, or None where the model can't vouch for it."""
        t = self.tables
        if self.fault == "no_window":
            return None
        if isinstance(self.fault, tuple) and self.fault[0] == "window" and (phase, trim) != self.fault[1:]:
            return None
        slot = rxorder.slot_of(k, phase)
        base = capture_ps - capture_delay(slot, trim, self.period)
        x = self.sampling_instant(base, k, phase, trim)
        if self.jitter:
            x += self.random.gauss(0.0, self.jitter)

        # SA: no edge between setup before and hold after, widened by the supply allowance
        value, clean = self.line.sample(x - t["sa_setup_ps"] - self.supply, x + t["sa_hold_ps"] + self.supply)
        if not clean:
            return None

        # retime: the decision must meet the latch on the undelayed phase RETIME_UI after its own
        retime = slot + retime_ui(trim)
        edge = base + t["dll_phase_ps"][retime % PHASES] + self.period * (retime // PHASES) + t["retime_clock_ps"]
        if x + self.supply + t["sa_clk_to_q_ps"] + t["retime_setup_ps"] > edge:
            return None
        if x - self.supply + self.period + t["sa_clk_to_q_ps"] < edge:
            return None
        return value


def _check_lane_fault(fault):
    if fault is None or fault in FAULTS:
        return fault
    if isinstance(fault, (tuple, list)) and len(fault) == 3 and fault[0] == "window":
        phase, trim = fault[1], fault[2]
        if 0 <= phase < PHASES and 0 <= trim < TRIMS:
            return ("window", int(phase), int(trim))
    if isinstance(fault, (tuple, list)) and len(fault) == 2 and fault[0] == "offset_ps":
        return ("offset_ps", float(fault[1]))
    raise ValueError(f"unknown lane fault {fault!r}")


def clock_arrival(tables, t_ps, k):
    """Arrival at the RX bumps of a rising clock edge launched as bit K of the word latched at T_PS.

    The clock lane has its own launch and route delays, taken on its own pattern with its shield and
    loads, so no ISI, rise/fall or crosstalk term of the data route is added.
    """
    launch = tables["tx_launch_ps"]
    return (t_ps + tables["clock_launch_ps"] + launch[k % 4] - launch[0] + period_ps(tables) * (k // 4)
            + tables["clock_route_ps"])


class ClockModel:
    """The forwarded-clock lane (1100 on the same TX and its own shielded route), rx_clkbuf and the DLL."""

    def __init__(self, tables, fault=None):
        self.tables = tables if isinstance(tables, Tables) else check_tables(tables)
        if fault is not None and fault not in CLOCK_FAULTS:
            raise ValueError(f"unknown clock fault {fault!r}")
        self.fault = fault
        self.gap = GAP_PERIODS * period_ps(self.tables)
        self.last = 0
        self.p0 = []
        self.runs = []
        self.start_changes = [(-math.inf, 1)]

    def send(self, t_ps, bits8):
        for k in range(8):
            value = (int(bits8) >> k) & 1
            if value and not self.last and self.tables["dll_p0_ps"] is not None:
                self._p0_edge(clock_arrival(self.tables, t_ps, k) + self.tables["dll_p0_ps"])
            self.last = value

    def _p0_edge(self, at):
        if self.p0 and at <= self.p0[-1]:
            raise ValueError("forwarded clock edges out of order: send() must be called in time order")
        if not self.p0 or at - self.p0[-1] > self.gap:
            self.runs.append(len(self.p0))
        self.p0.append(at)

    def start(self, t_ps, level):
        level = 1 if level else 0
        if t_ps < self.start_changes[-1][0]:
            raise ValueError("start() must be called in time order")
        if level != self.start_changes[-1][1]:
            self.start_changes.append((t_ps, level))

    def _start_level(self, t_ps):
        index = bisect.bisect_right(self.start_changes, (t_ps, 2)) - 1
        return self.start_changes[index]

    def _running_since(self, t_ps):
        """Time from which the loop has run without a break at T_PS, or None when it can't lock."""
        if self.fault or self.tables["dll_lock_ns"] is None:
            return None
        since, level = self._start_level(t_ps)
        if level:
            return None
        last = bisect.bisect_right(self.p0, t_ps) - 1
        if last < 0 or t_ps - self.p0[last] > self.gap:
            return None
        run = self.runs[bisect.bisect_right(self.runs, last) - 1]
        begin = since
        if self.p0[run] > since:
            # the clock came back after start fell: fine if it was not running at release,
            # lost for good (a missed edge runs vctl to the rail) if it was
            if run > 0 and self.p0[run - 1] > since:
                return None
            begin = self.p0[run]
        return begin

    def phases_valid(self, t_ps):
        """True when the DLL holds its settled phases at T_PS.

        At slow the lock cell asserts while the loop still settles, so the phases are taken as
        valid only dll_settle_ns after the loop started, which is later than lock.
        """
        begin = self._running_since(t_ps)
        return begin is not None and t_ps >= begin + 1000.0 * self.tables["dll_settle_ns"]

    def lock(self, t_ps):
        begin = self._running_since(t_ps)
        return 1 if begin is not None and t_ps >= begin + 1000.0 * self.tables["dll_lock_ns"] else 0

    def p0_edges(self, t0_ps, t1_ps):
        low = bisect.bisect_left(self.p0, t0_ps)
        high = bisect.bisect_left(self.p0, t1_ps)
        return self.p0[low:high]


# calibration replica

# The replica latch reads 1 when the reference path's edge leads the scanned path's by more than
# this. It is the sum of the arbiter's own skew, the two paths' mismatch and a fixed skew in the
# reference tap. The ncal bench puts it at 35 ps at tt and fast and 38 to 64 ps at slow on the
# schematic replica (one and a half to two and a half steps); the model keeps one figure below
# these, which moves t0 and every boundary scan alike and so leaves N within a step.
REPLICA_OFFSET_PS = 25.0
# the toggle is the scanned clock divided by 16, so it changes every 8 edges
REPLICA_EDGES_PER_TOGGLE = 8
SCANS = 5


def one_hot(select):
    """Phase (0 to 3) of a 4-bit one-hot select, or None when it is all low."""
    if isinstance(select, bool) or not isinstance(select, int) or not 0 <= select < 16:
        raise ValueError(f"a phase select is 4 bits, not {select!r}")
    if select == 0:
        return None
    if select & (select - 1):
        raise ValueError(f"phase select {select:04b} has more than one phase on")
    return select.bit_length() - 1


def replica_phases(scan):
    """(reference, scanned) phases of scan 0 to 4: both on P0 for t0, then the scanned path one
    phase before the reference at P0 to P1, P1 to P2, P2 to P3 and P3 to P0."""
    if not 0 <= scan < SCANS:
        raise ValueError(f"there is no scan {scan!r}")
    return (0, 0) if scan == 0 else (scan % PHASES, scan - 1)


def first_flip(read):
    """First code that READ(code) answers 1, by the controller's binary search, or None.

    The search never probes code 31 on its way up, so it reads code 31 on its own before it
    ends there, and a 0 at code 31 means the scan never flipped.
    """
    low, high, code = 0, TRIMS - 1, (TRIMS - 1) // 2
    while True:
        answer = read(code)
        low_next, high_next = (low, code) if answer else (code + 1, high)
        if low_next > high_next:
            return None
        top_unread = low_next == TRIMS - 1 and code != TRIMS - 1
        if low_next == high_next and not top_unread:
            return low_next
        low, high = low_next, high_next
        code = TRIMS - 1 if top_unread else (low + high) // 2


def steps_from_scans(codes):
    """N = round((t1 + t2 + t3 + t4) / 4 - t0) with halves rounded up, in integer arithmetic as the
    controller does it; None when a scan never flipped."""
    if not isinstance(codes, (list, tuple)) or len(codes) != SCANS:
        raise ValueError(f"need the five scans' codes, got {codes!r}")
    for code in codes:
        if code is not None and (isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < TRIMS):
            raise ValueError(f"a scan's code is 0 to 31 or None, not {code!r}")
    if None in codes:
        return None
    return (sum(codes[1:]) - 4 * codes[0] + 2) // 4


class ReplicaModel:
    """The calibration replica: a reference path at trim 0 and a scanned path at trim CODE, each a
    phase select and a trim, meeting at a latch that samples the reference at the scanned edge.

    FAULT ("trim_scale", k) scales the replica trim's delay above code 0 by k, as a trim that
    spans too little (k = 0.5, the boundary scans never flip) or too much (k = 2, N out of range).
    NOISE_PS adds a seeded Gaussian to each decision, so that readings near the edge flicker.
    """

    def __init__(self, tables, clock=None, offset_ps=REPLICA_OFFSET_PS, noise_ps=0.0, seed=1, fault=None):
        self.tables = tables if isinstance(tables, Tables) else check_tables(tables)
        self.clock = clock
        self.offset = float(offset_ps)
        self.noise = float(noise_ps)
        if self.noise < 0:
            raise ValueError("the replica's noise must not be negative")
        self.scale = 1.0
        if fault is not None:
            if not (isinstance(fault, (tuple, list)) and len(fault) == 2 and fault[0] == "trim_scale"
                    and isinstance(fault[1], (int, float)) and fault[1] > 0):
                raise ValueError(f"unknown replica fault {fault!r}")
            self.scale = float(fault[1])
        self.random = random.Random(seed * 104729 + 3)
        self.edges = 0
        self.level = 0
        self.toggle = 0
        self.stats = {"edges": 0, "against_rule": 0, "unsettled": 0}

    def margin_ps(self, reference, scan, code):
        """Scanned edge after the last reference edge, less the offset, within half a period either way.

        The latch samples the reference clock's level at the scanned edge, so it reads 1 above 0:
        the reference rose less than half a period before.
        """
        t = self.tables
        if t["dll_phase_ps"] is None:
            raise ValueError("the DLL never locked, so the replica has no phases")
        if not (0 <= reference < PHASES and 0 <= scan < PHASES and 0 <= code < TRIMS):
            raise ValueError(f"replica code out of range: reference {reference}, scan {scan}, code {code}")
        period = period_ps(t)
        step = (t["dll_phase_ps"][reference] - t["dll_phase_ps"][scan]) % period
        trim = (t["trim_ps"][code] - t["trim_ps"][0]) * self.scale
        return (trim - step - self.offset + period / 2) % period - period / 2

    def decision(self, reference, scan, code):
        return 1 if self.margin_ps(reference, scan, code) > 0 else 0

    def edge(self, t_ps, reference, scan, code):
        """One edge of the scanned clock at T_PS with the paths on these phases and CODE; returns the
        latch's decision and the toggle after it.

        Before the DLL has settled the phases are not the table's, so the decision is random.
        """
        rule = self.decision(reference, scan, code)
        if self.clock is not None and not self.clock.phases_valid(t_ps):
            self.level = self.random.getrandbits(1)
            self.stats["unsettled"] += 1
        elif self.noise:
            self.level = 1 if self.margin_ps(reference, scan, code) + self.random.gauss(0.0, self.noise) > 0 else 0
        else:
            self.level = rule
        self.stats["edges"] += 1
        self.stats["against_rule"] += self.level != rule
        self.edges += 1
        if self.edges % REPLICA_EDGES_PER_TOGGLE == 0:
            self.toggle ^= 1
        return self.level, self.toggle

    def scans(self):
        """t0 to t4 by the controller's search on the noise-free decision, None where a scan never flips."""
        found = []
        for scan in range(SCANS):
            reference, scanned = replica_phases(scan)
            found.append(first_flip(lambda code: self.decision(reference, scanned, code)))
        return found


def measured_steps(tables, offset_ps=REPLICA_OFFSET_PS, fault=None):
    """(codes, N) that the controller measures on the replica with these tables, N None when a
    scan never flips."""
    codes = ReplicaModel(tables, offset_ps=offset_ps, fault=fault).scans()
    return codes, steps_from_scans(codes)


# eye

def edge_arrivals(tables, bits=254, seed=None, aggressor_seed=0x1FF):
    """Arrival times (ps) at the SA input of every edge of PRBS7 sent bit by bit from t = 0."""
    tables = tables if isinstance(tables, Tables) else check_tables(tables)
    line = Line(tables, aggressor_seed=aggressor_seed)
    pattern = prbs7(bits, seed=seed)
    for n in range(0, bits - bits % 8, 8):
        word = sum(int(b) << k for k, b in enumerate(pattern[n:n + 8]))
        for k in range(8):
            line.push(launch_time(tables, n / 8 * word_ps(tables), k), (word >> k) & 1)
    return [a for j, (a, e) in enumerate(zip(line.arrival, line.edge)) if e and j >= 16]


def eye_width_ps(tables, jitter_ps=0.0, supply_noise_mv=0.0):
    """Horizontal opening at the SA input at +-50 mV, folded at the UI, over PRBS7 with PRBS9 on the aggressor.

    Each edge occupies its arrival +- half the band time. Random jitter takes Q_1E12 sigma from each
    side and the supply allowance its clock-path shift from each side.
    """
    tables = tables if isinstance(tables, Tables) else check_tables(tables)
    if jitter_ps < 0 or supply_noise_mv < 0:
        raise ValueError("jitter and supply noise must not be negative")
    half = tables["edge_band_ps"] / 2
    arrivals = edge_arrivals(tables)
    if len(arrivals) < 2:
        raise ValueError("too few edges for an eye")
    ui = tables["ui_ps"]
    folded = sorted(((a - half) % ui, 2 * half) for a in arrivals)

    # merge on the circle, then the largest gap
    spans = []
    for start, width in folded:
        end = start + width
        if spans and start <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], end)
        else:
            spans.append([start, end])
    if spans[-1][1] - spans[0][0] >= ui and len(spans) == 1:
        return 0.0
    gaps = [b[0] - a[1] for a, b in zip(spans, spans[1:])]
    gaps.append(spans[0][0] + ui - spans[-1][1])
    width = max(gaps)
    width -= 2 * Q_1E12 * jitter_ps + 2 * supply_noise_mv * tables["trim_supply_ps_per_mv"]
    return max(0.0, width)


# one lane end to end

def drive(tables, words, lane=0, seed=1, fault=None):
    """A lane model sent WORDS words of PRBS7 and its clock lane 1100 from t = 0, with the DLL released
    at t = 0; returns the lane, the clock and the bits sent."""
    clock = ClockModel(tables)
    link = LaneModel(tables, lane=lane, seed=seed, fault=fault, clock=clock)
    word = word_ps(tables)
    sent = prbs7(8 * words, seed=0x33)
    clock.start(0.0, 0)
    for w in range(words):
        at = w * word
        link.send(at, sum(int(b) << k for k, b in enumerate(sent[8 * w:8 * w + 8])))
        clock.send(at, 0b0011_0011)
    return link, clock, sent


def code_errors(tables, phase, trim, words=48, lane=0, fault=None, seed=1, settle_words=8):
    """PRBS7 bit errors of one lane at one code, with the forwarded clock, DLL and rxorder's bit order.

    Returns (errors, compared). The DLL is released at t = 0 and the check starts a word after the
    phases have settled, so the errors belong to the code alone.
    """
    tables = tables if isinstance(tables, Tables) else check_tables(tables)
    word = word_ps(tables)
    lock_words = int(math.ceil(1000.0 * tables["dll_settle_ns"] / word)) + 2
    total = lock_words + settle_words + words + 4
    link, clock, sent = drive(tables, total, lane=lane, seed=seed, fault=fault)
    begin = (lock_words + settle_words) * word
    edges = clock.p0_edges(begin, total * word)[::2][:words]
    received = []
    for at in edges:
        q = link.receive(at, phase, trim)
        received.append([(q >> k) & 1 for k in range(8)])
    stream = rxorder.serial(received, phase)
    best = None
    for offset in range(0, len(sent) - len(stream)):
        errors = int(sum(int(a) != int(b) for a, b in zip(stream, sent[offset:offset + len(stream)])))
        if best is None or errors < best:
            best = errors
    return best, len(stream)


# sampling position

def circular_mean(values, period):
    """Mean of VALUES on a circle of PERIOD, in [0, period)."""
    if not values:
        raise ValueError("no value to average")
    s = sum(math.sin(2 * math.pi * v / period) for v in values)
    c = sum(math.cos(2 * math.pi * v / period) for v in values)
    if math.hypot(s, c) < 1e-9 * len(values):
        raise ValueError("the values spread evenly round the circle: no mean")
    return math.atan2(s, c) / (2 * math.pi) * period % period


def _position_run(tables, words, lane):
    """The lane and clock models after WORDS words of PRBS7 and 1100, the mean data crossing at the
    SA input (0 to UI), and the P0 edges over the same stretch."""
    ui = tables["ui_ps"]
    word = word_ps(tables)
    total = words + 4
    link, clock, _ = drive(tables, total, lane=lane)
    begin, end = 2 * word, (total - 1) * word
    line = link.line
    crossings = [a for a, e, n in zip(line.arrival, line.edge, line.nominal) if e and begin <= n < end]
    centre = circular_mean(crossings, ui)
    edges = clock.p0_edges(begin, end)
    if not edges:
        raise ValueError("the clock model gave no P0 edge")
    return link, centre, edges


def sampling_positions(tables, phase, trim, words=48, lane=0):
    """Each SA's clock edge after the mean data crossing at the SA input, in ps (0 to UI), on one code.

    The lane carries PRBS7 and the clock lane 1100, as in code_errors. An SA's clock edge is its
    cycle's P0 edge plus the DLL phase of its slot, the trim and the SA's trim offset; its
    setup-hold window runs from that edge less sa_setup_ps to that edge plus sa_hold_ps.
    """
    tables = tables if isinstance(tables, Tables) else check_tables(tables)
    link, centre, edges = _position_run(tables, words, lane)
    return [circular_mean([link.sampling_instant(base, k, phase, trim) - centre for base in edges], tables["ui_ps"])
            for k in range(PHASES)]


def p0_position(tables, words=48, lane=0):
    """P0's rising edge after the mean data crossing at the SA input, in ps (0 to UI), as in sampling_positions."""
    tables = tables if isinstance(tables, Tables) else check_tables(tables)
    _, centre, edges = _position_run(tables, words, lane)
    return circular_mean([base - centre for base in edges], tables["ui_ps"])
