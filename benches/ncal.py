#!/usr/bin/env python3
"""N on chip: the calibration replica's five binary scans on the locked DLL, against the same rule on its own trim table."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dll  # noqa: E402
from benches import sa_clocks  # noqa: E402
from benches.deskew import line  # noqa: E402
from benches.stage_char import characterise  # noqa: E402
from pirwave import characterise as tables  # noqa: E402
from pirwave import ncal, spice  # noqa: E402
from pirwave.waves import crossings, read_wrdata  # noqa: E402

PERIOD = 2.5e-9
UI = PERIOD / 4
STEP = "20p"
REPLICA = ROOT / "levels" / "cal_replica.sp"

# (reference phase, scanned phase) of the five scans, run one after another on one replica, as the
# controller runs them: both on P0 for t0, then the scanned path one phase earlier at each boundary.
SCANS = [(0, 0), (1, 0), (2, 1), (3, 2), (0, 3)]

# Search ranges. t0 reads code 0 first (for the table, and to show the offset is positive), then
# searches 1..4. t1 to t4 each search 16..31, where N of 16 to 32 puts them; under mismatch one
# boundary can sit two codes from the others. A flip at the bottom of a range is not pinned by the
# readings and fails, so a narrow range can't hide a wrong answer.
T0_RANGE = (1, 5)
T1_RANGE = (16, 32)
MAX_WINDOWS = 6

# A code is read, and the next one set, this long after the scanned phase's spine edge. On a clear
# win the decision is valid about 465 ps after the later SA clock edge at slow (the tap, a NAND3, the
# NAND latch and its buffer), and the scanned edge comes up to 1.87 ns after the spine edge at code
# 31, so the reading waits 2.4 ns; each reading is checked to hold for HOLD after it. A cell
# switched off while its node is high leaves charge that moves the next edge by up to 66 ps, and at
# the top codes at slow no moment of the cycle is free of it, so a code that switches a cell off is
# read on the second edge after the change. A code that only switches cells on is read on the next
# edge. A change of selects waits two edges.
READ = 2.4e-9
# a decision that still moves this long after its reading was resolving when read
HOLD = 300e-12
SOURCE_RESISTANCE = "1k"
STOP_LIMIT = 150e-9
PROBE_LINE = re.compile(r"^probe_(\d) (\S+) (\S+) (\S+)\s*$", re.M)
RESULT_LINE = re.compile(r"^result_(\d) (\S+)\s*$", re.M)


def selects(scan):
    reference, scanned = SCANS[scan]
    return [k == reference for k in range(4)] + [k == scanned for k in range(4)]


def sources(volts):
    """Select and code sources through the logic's output resistance, at scan 0 and code 0."""
    lines = []
    for j, on in enumerate(selects(0)):
        name = f"r{j}" if j < 4 else f"s{j - 4}"
        lines += [f"Vsel_{name} sel_{name}_v 0 dc {volts if on else 0}",
                  f"Rsel_{name} sel_{name}_v sel_{name} {SOURCE_RESISTANCE}"]
    for b in range(5):
        lines += [f"Vcode{b} code{b}_v 0 dc 0", f"Rcode{b} code{b}_v code{b} {SOURCE_RESISTANCE}"]
    return lines


def probes():
    return [f"p{k}" for k in range(4)] + ["vbias", "decision", "toggle", "xrep.cks", "xrep.ckr",
                                           "xrep.t1", "xrep.t2", "xrep.t3"]


def set_code(variable, volts):
    lines = [f"let rest = {variable}"]
    for b in range(5):
        lines += ["let bit = rest - 2 * floor(rest / 2)", "let rest = floor(rest / 2)",
                  f"let level = bit * {volts}", f"alter vcode{b} dc = $&level"]
    return lines


def turn_off(old, new):
    """Control lines setting 'off' to 1 when the change OLD -> NEW switches any unit cell off."""
    lines = ["let off = 0", f"let a = {old}", f"let b = {new}"]
    for _ in range(5):
        lines += ["if a - 2 * floor(a / 2) gt b - 2 * floor(b / 2)", "  let off = 1", "end",
                  "let a = floor(a / 2)", "let b = floor(b / 2)"]
    return lines


def window(scan, volts):
    """Wait for the window's read time, read the decision and print it."""
    k = SCANS[scan][1]
    return [f"let tstop = pe{k} + n * {PERIOD:.6g} + {READ:.6g}", "delete all", "stop when time > $&tstop",
            "resume", "let m = length(time) - 1", "let tnow = time[m]",
            f"let r = v(decision)[m] gt {volts / 2:.4g}", f"echo probe_{scan} $&mid $&r $&tnow"]


def step(volts):
    """After a reading: the next code of the search, on the next edge or the one after."""
    return [*turn_off("mid", "new"), "let n = n + 1 + off", *set_code("new", volts), "let mid = new"]


def control(volts):
    lines = [".control", "set num_threads=1", "save " + " ".join(f"v({n})" for n in probes()),
             f"stop when time > {3.6e-9:.4g}", f"tran {STEP} {STOP_LIMIT:.4g}"]
    lines += [f"meas tran pe{k} when v(p{k})={volts / 2:.4g} rise=1" for k in range(4)]
    lines += ["let n = 1", "let mid = 0"]
    for scan in range(len(SCANS)):
        if scan == 0:
            # code 0, then the search from the middle of T0_RANGE
            lines += window(0, volts)
            lines += [f"let lo = {T0_RANGE[0]}", f"let hi = {T0_RANGE[1]}", "let new = floor((lo + hi) / 2)",
                      *step(volts)]
        else:
            lines += [f"let lo = {T1_RANGE[0]}", f"let hi = {T1_RANGE[1]}"]
            lines += ["let new = floor((lo + hi) / 2)"]
            for j, (old, on) in enumerate(zip(selects(scan - 1), selects(scan))):
                if old != on:
                    name = f"r{j}" if j < 4 else f"s{j - 4}"
                    lines.append(f"alter vsel_{name} dc = {volts if on else 0}")
            # When the scanned phase moves one UI later, its cycle n + 1 edge still comes after the
            # change, so the count of cycles holds.
            lines += [*set_code("new", volts), "let mid = new", "let n = n + 2"]
        lines += ["let w = 0", f"while w lt {MAX_WINDOWS}", "  let w = w + 1", *window(scan, volts),
                  "if r", "  let hi = mid", "else", "  let lo = mid + 1", "end",
                  "if lo ge hi", "  break", "end", "let new = floor((lo + hi) / 2)", *step(volts), "end",
                  f"let result{scan} = lo", f"echo result_{scan} $&lo"]
    # run on past the last reading to see that it held
    lines += [f"let tstop = tnow + {2 * HOLD:.4g}", "delete all", "stop when time > $&tstop", "resume", "delete all",
              "wrdata ncal.txt " + " ".join(f"v({n})" for n in probes()), "rusage", ".endc"]
    return lines


def deck(vctl, cells):
    volts = spice.vdd()
    pins = " ".join([f"sel_r{j}" for j in range(4)] + [f"sel_s{j}" for j in range(4)] + [f"code{b}" for b in range(5)])
    lines = [f".include {REPLICA}", line(vctl, keep=("dll_bias",)),
             "* the slice's lanes on the spines and vbias, as the dll bench models them",
             *dll.loads(False, cells),
             "* the replica, its selects and codes from the logic",
             f"Xrep p0 p1 p2 p3 vbias {pins} decision toggle vdd 0 cal_replica",
             *sources(volts), *control(volts)]
    return "\n".join(lines)


class Run:
    """Waveforms and printed lines of one ncal deck."""

    def __init__(self, waves, text):
        self.waves = waves
        self.time = waves["time"]
        self.half = spice.vdd() / 2
        self.values = spice.measures(text)
        self.probes = [[] for _ in SCANS]
        for scan, code, read, at in PROBE_LINE.findall(text):
            self.probes[int(scan)].append((_whole(code), _whole(read), float(at)))
        self.results = {int(scan): _whole(value) for scan, value in RESULT_LINE.findall(text)}
        if sorted(self.results) != list(range(len(SCANS))) or not all(self.probes):
            raise RuntimeError("the deck did not finish all five scans")

    def rises(self, name):
        return crossings(self.time, self.waves[name], self.half, 1)

    def level(self, name, at):
        return float(np.interp(at, self.time, self.waves[name]))

    def figure(self, name):
        if name not in self.values:
            raise RuntimeError(f"the deck gave no {name}")
        return self.values[name]

    def delay(self, clock, k, at):
        """The SA clock edge between P(k)'s spine edge READ before AT and AT; seconds from that spine edge."""
        spine = ncal.edge_in(self.rises(f"p{k}"), at - READ - PERIOD / 2, at - READ + PERIOD / 2)
        return ncal.edge_in(self.rises(clock), spine, at) - spine


def _whole(text):
    value = float(text)
    if value != round(value):
        raise RuntimeError(f"{text} is not a whole number")
    return int(round(value))


def searches(results):
    """The Search of each scan as the deck runs it; t0's first reading, of code 0, is outside its search."""
    return [ncal.Search(*T0_RANGE)] + [ncal.Search(*T1_RANGE) for _ in range(4)]


def scans(run):
    """Each scan's first flip, checked against the deck's own search, and (code, delay) of the
    scanned path at every reading."""
    flips, points, late, previous = [], [], [], None
    for scan, search in enumerate(searches(run.results)):
        k = SCANS[scan][1]
        readings = run.probes[scan]
        for index, (code, read, at) in enumerate(readings):
            cycles = (at - READ - run.figure(f"pe{k}")) / PERIOD
            if not 0 <= at - READ - run.figure(f"pe{k}") - round(cycles) * PERIOD < 25e-12:
                raise RuntimeError(f"scan {scan}: a reading at {at * 1e9:.3f} ns is off the P{k} schedule")
            if at + HOLD > run.time[-1]:
                raise RuntimeError(f"scan {scan}: the run ended before its reading at {at * 1e9:.3f} ns held")
            level = run.level("decision", at)
            if int(level > run.half) != read:
                raise RuntimeError(f"scan {scan}: decision at {level:.3f} V against reading {read}")
            if abs(run.level("decision", at + HOLD) - level) > 0.1 * spice.vdd():
                late.append((scan, code))
            if scan == 0 and index == 0:
                if code != 0:
                    raise RuntimeError("t0 did not start at code 0")
            else:
                search.record(code, read)
            if previous is not None:
                old_code, old_at = previous
                wait = 2 if index == 0 or ncal.switches_off(old_code, code) else 1
                cycles = (at - old_at - (UI if index == 0 and k != SCANS[scan - 1][1] else 0)) / PERIOD
                if abs(cycles - wait) > 0.05:
                    raise RuntimeError(f"scan {scan} read code {code} {cycles:.2f} periods after the change")
            previous = (code, at)
            points.append((code, run.delay("xrep.cks", k, at)))
        if not search.done or search.result != run.results[scan]:
            raise RuntimeError(f"scan {scan}: the deck's search did not end where the readings put it")
        flips.append(ncal.first_flip([(c, r) for c, r, _ in readings]))
        # A decision still moving at its reading is the SA resolving an edge pair at its own offset,
        # and must be next to the flip; anywhere else it would be a reading taken too early.
        for _, code in [item for item in late if item[0] == scan]:
            if code not in (flips[-1] - 1, flips[-1]):
                raise RuntimeError(f"scan {scan}: the decision at code {code} was still moving at its reading")
    return flips, points, len(late)


def reference_spread(run):
    """Largest minus smallest reference path delay (code 0) over every reading."""
    found = []
    for scan, readings in enumerate(run.probes):
        for _, _, at in readings:
            reference, scanned = SCANS[scan]
            shift = ((reference - scanned) % 4) * UI
            spine = ncal.edge_in(run.rises(f"p{reference}"), at - READ + shift - PERIOD / 2,
                                 at - READ + shift + PERIOD / 2)
            found.append(ncal.edge_in(run.rises("xrep.ckr"), spine, spine + PERIOD) - spine)
    return float(np.ptp(found))


def divider(run):
    """Whether the toggle's divider moves one count on every scanned clock edge after the first,
    which brings its flops out of the operating point; the edges seen and toggle changes. The four
    ripple stages take about 700 ps at slow, so each state is taken 0.7 of a period after its edge."""
    edges = run.rises("xrep.cks")[1:]
    samples = [e + 0.7 * PERIOD for e in edges if e + 0.7 * PERIOD < run.time[-1]]
    names = ("xrep.t1", "xrep.t2", "xrep.t3", "toggle")
    states = [[int(run.level(n, t) > run.half) for n in names] for t in samples]
    changes = int(np.count_nonzero(np.diff([s[3] for s in states])))
    return ncal.counts_by_one(states), len(samples), changes


IDLE_NODES = ["xidle.csr", "xidle.css", "xidle.ckr", "xidle.cks", "xidle.rp", "xidle.sp", "idle_decision",
              "idle_toggle", "xidle.t1"]
IDLE_STOP = 4 * PERIOD


def idle_deck(vctl, cells):
    """The replica with every select low on the running DLL, on a supply of its own."""
    lines = [f".include {REPLICA}", line(vctl, keep=("dll_bias",)), *dll.loads(False, cells),
             "Vidle vdd vidle 0",
             "Xidle p0 p1 p2 p3 vbias 0 0 0 0 0 0 0 0 0 0 0 0 0 idle_decision idle_toggle vidle 0 cal_replica",
             ".control", "set num_threads=1", f"tran {STEP} {IDLE_STOP:.4g}",
             f"meas tran idle_current avg i(vidle) from={IDLE_STOP - PERIOD:.4g} to={IDLE_STOP:.4g}",
             "wrdata idle.txt " + " ".join(f"v({n})" for n in IDLE_NODES), "rusage", ".endc"]
    return "\n".join(lines)


def idle(vctl, cells, folder):
    """Edges inside the idle replica after its first period, its supply power (uW), and CPU seconds."""
    text = spice.run("ncal bench: calibration replica with every select low", idle_deck(vctl, cells), folder, "idle")
    waves = read_wrdata(Path(folder) / "idle.txt", IDLE_NODES)
    late = waves["time"] > PERIOD
    edges = sum(crossings(waves["time"][late], waves[n][late], spice.vdd() / 2).size for n in IDLE_NODES)
    current = spice.measures(text)["idle_current"]
    return edges, abs(current) * spice.vdd() * 1e6, spice.cpu_seconds(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, help="run folder (default: the bench folder of the corner)")
    parser.add_argument("--seed", type=int, help="mismatch seed for a run outside signoff, as the sa_clocks bench takes it")
    parser.add_argument("--idle", action="store_true",
                        help="also run the replica with every select low and print its edges and supply power")
    parser.add_argument("--trim-deck", action="store_true",
                        help="also run the model's 32-code trim deck and apply the rule to its table (about 100 CPU-s)")
    args = parser.parse_args()
    folder = args.folder or spice.run_folder("ncal")
    if args.seed is not None and not spice.under_signoff():
        sa_clocks.SEED = args.seed
        spice.header = sa_clocks.mismatch_header(spice.header)

    vctl, cpu = characterise(folder)
    cells = spice.netlist(folder).read_text().lower()
    text = spice.run("ncal bench: calibration replica scans on the locked DLL", deck(vctl, cells), folder, "ncal")
    cpu += spice.cpu_seconds(text)
    run = Run(read_wrdata(folder / "ncal.txt", probes()), text)

    # the replica's N
    flips, points, late = scans(run)
    n_replica = ncal.n_rule(flips[0], flips[1:])

    # the rule on the scanned trim's own table and the DLL's phase steps
    table, read = ncal.table_from_points([(c, d * 1e12) for c, d in points])
    steps = ncal.phase_steps([run.rises(f"p{k}") for k in range(4)], start=run.figure("pe3")) * 1e12
    model = ncal.model_flips(table, steps)
    n_model = ncal.n_rule(model[0], model[1:])
    pinned = sum(c in read and c - 1 in read for c in model[1:])
    step = ncal.code_step(*zip(*[(c, d * 1e12) for c, d in points]))

    t0 = flips[0]
    own = {c: d for c, d in points[:len(run.probes[0])]}
    offset = ((own[t0 - 1] + own[t0]) / 2 - own[0]) * 1e12 if t0 > 0 else float("nan")
    counting, samples, changes = divider(run)
    running = run.time > run.figure("pe3") + PERIOD

    print(f"vctl = {vctl:.4f}")
    for k, flip in enumerate(flips):
        print(f"t{k} = {flip}")
    print(f"n_steps = {n_replica}")
    for k, flip in enumerate(model[1:], start=1):
        print(f"model_t{k} = {flip}")
    print(f"model_flips_read = {pinned}")
    print(f"n_model_steps = {n_model}")
    print(f"n_error_steps = {n_replica - n_model}")
    print(f"replica_step_ps = {step:.2f}")
    print(f"replica_steps_per_ui = {UI * 1e12 / step:.2f}")
    print(f"offset_ps = {offset:.1f}")
    print(f"offset_steps = {offset / step:.2f}")
    for k, value in enumerate(steps):
        print(f"step_p{k}_p{(k + 1) % 4}_ps = {value:.1f}")
    print(f"reference_spread_ps = {reference_spread(run) * 1e12:.2f}")
    print(f"readings = {sum(len(p) for p in run.probes)}")
    print(f"late_readings = {late}")
    print(f"scan_ns = {run.time[-1] * 1e9:.1f}")
    print(f"vbias_ripple_mv = {np.ptp(run.waves['vbias'][running]) * 1e3:.2f}")
    print(f"toggle_counts = {int(counting)}")
    print(f"toggle_edges_checked = {samples}")
    print(f"toggle_changes = {changes}")

    if args.idle:
        edges, power, idle_cpu = idle(vctl, cells, folder / "idle")
        cpu += idle_cpu
        print(f"idle_edges = {edges}")
        print(f"idle_uw = {power:.2f}")
        print(f"cpu_s_idle = {idle_cpu:.1f}")

    if args.trim_deck:
        deck_table, deck_cpu = tables.trim_tables(folder / "trim", vctl)
        cpu += deck_cpu
        deck_ps = np.array(deck_table["trim_ps"])
        deck_model = ncal.model_flips(deck_ps, steps)
        print(f"trim_deck_step_ps = {(deck_ps[-1] - deck_ps[0]) / (ncal.CODES - 1):.2f}")
        print(f"trim_deck_n_model_steps = {ncal.n_rule(deck_model[0], deck_model[1:])}")
        for k, flip in enumerate(deck_model[1:], start=1):
            print(f"trim_deck_model_t{k} = {flip}")
        added = (deck_ps - deck_ps[0]) - (table - table[0])
        print(f"trim_deck_difference_ps = {np.max(np.abs(added[read])):.2f}")
        print(f"cpu_s_trim_deck = {deck_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"ncal bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.spent():.1f}")  # what the runs before the failure spent
        sys.exit(1)
