#!/usr/bin/env python3
"""rx_sa bench: aperture from two unequal input steps, and the input that overturns the last decision."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirwave import spice  # noqa: E402
from pirwave.aperture import aperture, first_flip, overturn  # noqa: E402
from pirwave.waves import crossings, read_wrdata  # noqa: E402

EDGE = 40e-12
CLOCK = 1e-9
OFFSETS = np.arange(-75e-12, 76e-12, 3e-12)
# Decisions are read this long after the SA clock pin rises. The retime latch takes them three UI
# after the SA clock, and a step near the turn can take long to resolve at a slow corner.
READ = 1.0e-9
# the 10 % point lies about this far after the SA clock pin
GUESS = 40e-12
# the 90 % window starts this far after the 10 % point
LATER = 50e-12
SHIFT = 120e-12
ATTEMPTS = 3
PERIOD = 2.5e-9
# the input that overturns the last decision, searched in 3 mV steps from -10 mV
TRIP = np.arange(-0.010, 0.0411, 0.003)
FIRST = 0.1


def sa_with_load(name, inp, clock):
    """One SA clocked through its own buf_4, q into the retime latch as in the lane.

    inn takes cm through the same 100 ohm as inp takes its source, because the pair's kickback
    into one stiff input and one resistive input reads as an offset of several millivolts.
    """
    return [f"Rn{name} cm inn{name} 100",
            f"Xcb{name} ck{name} {clock} vdd 0 sg13g2_buf_4",
            f"Xwck{name} ck{name} 0 cparasitic c=3f",
            f"Xsa{name} {inp} inn{name} ck{name} q{name} qb{name} vdd 0 rx_sa",
            f"Xwq{name} q{name} 0 cparasitic c=3f",
            f"Xrm{name} q{name} 0 vdd m{name} vdd 0 dlatch"]


def aperture_deck(small, large, centre):
    """One SA per offset; its input steps from cm - SMALL to cm + LARGE at CLOCK + CENTRE + the offset."""
    vdd = spice.vdd()
    cm = vdd / 2
    lines = ["Vdd vdd 0 {vdd}", f"Vcm cm 0 {cm:.4f}",
             f"Vck cksrc 0 pwl(0 0 {CLOCK - EDGE / 2:.4e} 0 {CLOCK + EDGE / 2:.4e} {vdd})",
             "Rck cksrc cka 100", "Xck ckb cka vdd 0 sg13g2_buf_8"]
    for i, offset in enumerate(OFFSETS):
        t = CLOCK + centre + offset
        lines += [f"Vi{i} i{i} 0 pwl(0 {cm - small:.4f} {t - 2.5e-12:.5e} {cm - small:.4f} "
                  f"{t + 2.5e-12:.5e} {cm + large:.4f})",
                  f"Ri{i} i{i} inp{i} 100", *sa_with_load(i, f"inp{i}", "ckb")]
    probes = " ".join(f"v(q{i})" for i in range(OFFSETS.size))
    lines += [".control", "set num_threads=1", f"tran 1p {CLOCK + centre + READ + 0.2e-9:.4e}", "rusage",
              f"wrdata waves.dat v(ck0) {probes}", ".endc"]
    return "\n".join(lines)


def step_point(folder, name, small, large, centre):
    """Input-step time at which the decision turns, from the SA clock pin's rising edge, with the
    pin's edge and the CPU time. The first window is centred CENTRE after the clock source's edge."""
    cpu = 0.0
    for _ in range(ATTEMPTS):
        log = spice.run(f"rx_sa aperture, step {small * 1e3:.0f} to {large * 1e3:.0f} mV",
                        aperture_deck(small, large, centre), folder, name)
        cpu += spice.cpu_seconds(log)
        names = ["ck0"] + [f"q{i}" for i in range(OFFSETS.size)]
        waves = read_wrdata(Path(folder) / "waves.dat", names)
        (Path(folder) / "waves.dat").rename(Path(folder) / f"{name}.dat")
        clock = crossings(waves["time"], waves["ck0"], spice.vdd() / 2, +1)
        if clock.size != 1:
            raise ValueError(f"{name}: the SA clock rose {clock.size} times, not once")
        read = clock[0] + READ
        if read > waves["time"][-1]:
            raise ValueError(f"{name}: the run ends before the decisions are read")
        decided = np.array([np.interp(read, waves["time"], waves[f"q{i}"]) > spice.vdd() / 2
                            for i in range(OFFSETS.size)])

        # The turn moves with the corner. A window that saw no turn is moved by less than its
        # width, so that the next one starts where every decision is known.
        if decided.all():
            centre += SHIFT
        elif not decided.any():
            centre -= SHIFT
        else:
            return CLOCK + centre + first_flip(OFFSETS, decided) - clock[0], clock[0], cpu
    raise ValueError(f"{name}: no turn of the decision within {ATTEMPTS} windows")


def trip_deck():
    """Two groups of SAs, each decides twice. Group low first takes cm - FIRST, so q ends low, then
    cm + x; group high the mirror. The second decision shows the input needed to overturn the last."""
    vdd = spice.vdd()
    cm = vdd / 2
    second = CLOCK + PERIOD / 2
    lines = ["Vdd vdd 0 {vdd}", f"Vcm cm 0 {cm:.4f}",
             f"Vck cksrc 0 pulse(0 {vdd} {CLOCK - EDGE / 2:.4e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} {PERIOD})",
             "Rck cksrc cka 100", "Xck ckb cka vdd 0 sg13g2_buf_8"]
    for group, sign in (("l", -1), ("h", +1)):
        for i, x in enumerate(TRIP):
            name = f"{group}{i}"
            first, then = cm + sign * FIRST, cm - sign * x
            lines += [f"Vi{name} i{name} 0 pwl(0 {first:.4f} {second:.4e} {first:.4f} {second + EDGE:.4e} {then:.4f})",
                      f"Ri{name} i{name} inp{name} 100", *sa_with_load(name, f"inp{name}", "ckb")]
    probes = " ".join(f"v(q{group}{i})" for group in "lh" for i in range(TRIP.size))
    lines += [".control", "set num_threads=1", f"tran 1p {CLOCK + 2 * PERIOD:.4e}", "rusage",
              f"wrdata waves.dat v(ckl0) {probes}", ".endc"]
    return "\n".join(lines)


def trips(folder):
    """Input needed to overturn a low decision (positive) and a high one (negative), in volts, and
    the delay from the clock source to the SA clock pin."""
    log = spice.run("rx_sa decisions against the last one", trip_deck(), folder, "trip")
    names = ["ck"] + [f"q{group}{i}" for group in "lh" for i in range(TRIP.size)]
    waves = read_wrdata(Path(folder) / "waves.dat", names)
    (Path(folder) / "waves.dat").rename(Path(folder) / "trip.dat")
    time = waves["time"]
    half = spice.vdd() / 2
    clock = crossings(time, waves["ck"], half, +1)
    if clock.size != 2:
        raise ValueError(f"the SA clock rose {clock.size} times, not twice")
    first = np.searchsorted(time, clock[0] + PERIOD / 2 - EDGE)
    figures = {}
    for group, sign in (("l", -1), ("h", +1)):
        held = np.array([waves[f"q{group}{i}"][first] > half for i in range(TRIP.size)])
        if np.any(held != (sign > 0)):
            raise ValueError(f"a first decision of {FIRST * 1e3:.0f} mV was wrong")
        decided = np.array([waves[f"q{group}{i}"][-1] > half for i in range(TRIP.size)])
        figures[group] = overturn(TRIP, decided, sign > 0)
    return figures["l"], figures["h"], clock[0] - CLOCK, spice.cpu_seconds(log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default: the runner's)")
    args = parser.parse_args()
    folder = args.folder.resolve() if args.folder else spice.run_folder("rx_sa")
    try:
        after_low, after_high, buffers, cpu_trip = trips(folder)
        early, pin, cpu_early = step_point(folder, "aperture_10", 0.18, 0.02, buffers + GUESS)
        late, _, cpu_late = step_point(folder, "aperture_90", 0.02, 0.18, pin - CLOCK + early + LATER)
        width = aperture(early, late)
    except (spice.SpiceError, ValueError, OSError) as problem:
        print(f"rx_sa bench failed: {problem}", file=sys.stderr)
        return 1
    figures = {"sa_aperture_ps": width * 1e12, "sa_aperture_start_ps": early * 1e12,
               "sa_trip_after_low_mv": after_low * 1e3, "sa_trip_after_high_mv": after_high * 1e3,
               "cpu_s": cpu_early + cpu_late + cpu_trip}
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
