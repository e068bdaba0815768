#!/usr/bin/env python3
"""DLL start-up bench: lock from start from each detector state, idle and restart, and a lost reference edge.

With --sweep it runs the lock from start for every detector state at every release offset instead.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.dll import EDGE, FIRST_EDGE, PERIOD, STATE_IC, STEP, STRETCH, TAPS, edges, netlist  # noqa: E402
from benches.dll import spine_measures, tap_measures  # noqa: E402
from pirwave import phase, spice  # noqa: E402

HOLD = 10e-9
LOCK_LIMIT = 1e-6
AFTER = 6 * PERIOD
CYCLES = 5

STATES = ("clear", "up", "dn")
OFFSET = 0.3
SWEEP_OFFSETS = (0.0, 0.3, 0.6, 0.9)

# From the locked state the reference edge of the cycle starting at LOSS is removed. Once lock is
# back, idle and restart follow: start on, clock off, clock on, start off.
LOSS = FIRST_EDGE + 24 * PERIOD
IDLE = tuple(LOSS + n * PERIOD for n in (44, 46, 54, 58))

# The locked case starts from the mean vctl found at lock, with the first clock period stretched
# as in the dll bench, so the first feedback edge pairs with the second reference edge.

SAVES = "save v(p0) v(p1) v(p2) v(p3) v(lock) v(vctl) v(start) " + " ".join(f"v(xdll.d{k})" for k in range(TAPS))


def run_until_lock(release, stop, resume=False):
    """Control lines: run (or resume) until lock rises after RELEASE, then AFTER more, and measure."""
    half = spice.vdd() / 2
    return [
        f"stop when v(lock) > {half}",
        "resume" if resume else f"tran {STEP} {stop:.5e}",
        "delete all",
        f"meas tran lockt when v(lock)={half} rise=1 from={release:.5e}",
        f"let tend = lockt + {AFTER:.3e}",
        "stop when time > $&tend",
        "resume",
        "let after = lockt + 1n",
        "meas tran lockmin min v(lock) from=$&after to=$&tend",
        "meas tran vctlend avg v(vctl) from=$&lockt to=$&tend",
        *spine_measures("$&lockt", CYCLES),
    ]


def lock_case(state, offset, cells):
    release = HOLD + FIRST_EDGE + offset * PERIOD
    stop = release + LOCK_LIMIT + AFTER
    vdd = spice.vdd()
    ics = {node: value * vdd for node, value in STATE_IC[state].items()}
    body = netlist(stop, [(0.0, release)], [], ics, False, cells)
    control = [".control", SAVES, *run_until_lock(release, stop),
               f"meas tran startmax max v(lock) from=2n to={release:.5e}", "rusage", ".endc"]
    return release, "\n".join(body + control)


def locked_ics(vctl):
    vdd = spice.vdd()
    ics = {node: value * vdd for node, value in STATE_IC["running"].items()}
    ics["vctl"] = vctl
    return ics


def lost_edge_restart_case(vctl, cells):
    start_on, clock_off, clock_on, release = IDLE
    stop = release + LOCK_LIMIT + AFTER
    half = spice.vdd() / 2
    gaps = [(LOSS - EDGE, LOSS + PERIOD - EDGE), (clock_off, clock_on)]
    body = netlist(stop, [(start_on, release)], gaps, locked_ics(vctl), False, cells, STRETCH)
    before = start_on - AFTER
    control = [".control", SAVES,
               f"stop when time > {start_on:.5e}",
               f"tran {STEP} {stop:.5e}",
               "delete all",
               f"meas tran lockpre find v(lock) at={LOSS:.5e}",
               f"meas tran vctlpre avg v(vctl) from={LOSS - AFTER:.5e} to={LOSS:.5e}",
               f"meas tran lostlockmin min v(lock) from={LOSS:.5e} to={start_on:.5e}",
               f"meas tran lostvmin min v(vctl) from={LOSS:.5e} to={start_on:.5e}",
               f"meas tran lostvmax max v(vctl) from={LOSS:.5e} to={start_on:.5e}",
               f"meas tran relock when v(lock)={half} rise=1 from={LOSS:.5e}",
               *tap_measures(f"{before:.5e}", CYCLES - 1),
               f"meas tran lockbefore find v(lock) at={start_on:.5e}",
               f"stop when time > {release:.5e}",
               "resume",
               "delete all",
               f"meas tran lockfall when v(lock)={half} fall=1 from={start_on:.5e}",
               f"meas tran idlemax max v(lock) from={start_on + 5e-9:.5e} to={release:.5e}",
               f"meas tran vctlidle find v(vctl) at={release:.5e}",
               *run_until_lock(release, stop, resume=True), "rusage", ".endc"]
    return "\n".join(body + control)


class Bench:
    def __init__(self):
        self.folder = spice.run_folder("dll_start")
        self.cells = spice.netlist(self.folder).read_text().lower()
        self.cpu = 0.0

    def run(self, name, text):
        log = spice.run(f"dll_start bench case {name}", text, self.folder, name)
        self.cpu += spice.cpu_seconds(log)
        return spice.measures(log)

    def lock(self, state, offset):
        """Lock time (s), phase error at lock (degrees), vctl at lock and whether lock behaved."""
        release, text = lock_case(state, offset, self.cells)
        values = self.run(f"lock_{state}_{round(offset * 10)}", text)
        vdd = spice.vdd()
        good = values["startmax"] < 0.1 * vdd and values["lockmin"] > 0.9 * vdd
        at_lock = phase.worst(phase.step_errors(phase.phase_table(edges(values, "e", CYCLES))))
        return values["lockt"] - release, at_lock, values["vctlend"], good


def sweep(bench):
    worst, ok = 0.0, True
    for state in STATES:
        for offset in SWEEP_OFFSETS:
            lock_time, _, _, good = bench.lock(state, offset)
            print(f"lock_time_ns_{state}_{round(offset * 10)} = {lock_time * 1e9:.1f}")
            worst, ok = max(worst, lock_time), ok and good
    ok &= worst < LOCK_LIMIT
    print(f"lock_time_ns = {worst * 1e9:.1f}")
    print(f"lock_ok = {int(ok)}")
    return ok


def cases(bench):
    vdd = spice.vdd()
    times, at_lock, vctls, ok = {}, [], [], True
    for state in STATES:
        lock_time, error, vctl, good = bench.lock(state, OFFSET)
        times[state], ok = lock_time, ok and good
        at_lock.append(error)
        vctls.append(vctl)
    vctl = sum(vctls) / len(vctls)

    values = bench.run("lost_edge_restart", lost_edge_restart_case(vctl, bench.cells))
    restart = values["lockt"] - IDLE[3]
    at_lock.append(phase.worst(phase.step_errors(phase.phase_table(edges(values, "e", CYCLES)))))
    line = phase.chain_delays(edges(values, "d", CYCLES - 1, TAPS)).sum(axis=1).mean()
    ok &= values["lockpre"] > 0.9 * vdd
    ok &= values["lockbefore"] > 0.9 * vdd and values["lockfall"] - IDLE[0] < 5e-9
    ok &= values["idlemax"] < 0.1 * vdd and values["lockmin"] > 0.9 * vdd
    ok &= values["vctlidle"] > 0.95 * vdd

    worst = max([*times.values(), restart])
    ok &= worst < LOCK_LIMIT
    for state in STATES:
        print(f"lock_time_ns_{state} = {times[state] * 1e9:.1f}")
    print(f"lock_time_ns_restart = {restart * 1e9:.1f}")
    print(f"lock_time_ns = {worst * 1e9:.1f}")
    print(f"phase_error_at_lock_deg = {max(at_lock):.2f}")
    print(f"vctl_at_lock = {vctl:.4f}")
    print(f"lost_edge_vctl_before = {values['vctlpre']:.4f}")
    print(f"lost_edge_vctl_min = {values['lostvmin']:.4f}")
    print(f"lost_edge_vctl_max = {values['lostvmax']:.4f}")
    print(f"lost_edge_lock_dropped = {int(values['lostlockmin'] < 0.1 * vdd)}")
    print(f"lost_edge_relock_ns = {(values['relock'] - LOSS) * 1e9:.1f}")
    print(f"lost_edge_line_periods = {line / PERIOD:.3f}")
    print(f"lock_ok = {int(ok)}")
    return ok


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true", help="every detector state at every release offset")
    args = parser.parse_args()
    try:
        bench = Bench()
        ok = sweep(bench) if args.sweep else cases(bench)
    except (spice.SpiceError, ValueError, KeyError) as error:
        print(f"dll_start bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.spent():.1f}")  # what the runs before the failure spent
        return 1
    print(f"cpu_s = {bench.cpu:.1f}")
    if not ok:
        print("dll_start bench: lock did not behave in every case", file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
