#!/usr/bin/env python3
"""rx_sa bench: aperture from two unequal input steps, the input that overturns the last decision
and the boost's junction current, the offset of mismatched SAs, and the SA's load and energy."""

import argparse
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirwave import spice  # noqa: E402
from pirwave.aperture import aperture, bracket, halve, inside, narrow, offsets, settle, sigma  # noqa: E402
from pirwave.waves import crossings, read_wrdata  # noqa: E402

PARTS = ("aperture", "trips", "offset", "load")

# clock source: one fall at CLOCK (or a train of PERIOD), inverted by each SA's driver
CLOCK = 0.3e-9
EDGE = 40e-12
PERIOD = 2.5e-9
# the SA clock pin rises within this of the source edge at every corner
PIN = 0.3e-9
# Decisions are read this long after the SA clock pin rises. A q still between 20 and 80 % of the
# supply then counts as neither side: it is left out of its round, and more than one a group fails.
READ = 1.2e-9
# largest time step; the input steps and the clock are breakpoints of their sources
TMAX = 5e-12
STEP_RAMP = 5e-12

# aperture: one group of steps from cm - 180 mV to cm + 20 mV (its flip is the 10 % point of the
# sampling weight), one from cm - 20 mV to cm + 180 mV (the 90 % point); three rounds of one deck,
# the first over a window after the source edge that holds every corner's clock path
STEPS = {"early": (0.18, 0.02), "late": (0.02, 0.18)}
WINDOW = (-50e-12, 450e-12)
ROUNDS = (12, 11, 7)

# trips: the first decision is taken on FIRST, the second on cm + x against it
FIRST = 0.1
TRIP_WINDOW = (-0.012, 0.030)
TRIP_ROUNDS = (6, 7, 5)

# junction current: one SA on full-swing data that turns over at each decision, its mean taken over
# the second decision's clock period
JUNCTION_WINDOW = (CLOCK + 3 * PERIOD / 4, CLOCK + 7 * PERIOD / 4)

# offset: SAMPLES mismatched SAs, each halved HALVINGS times from +-LIMIT. An SA may stay unresolved
# on its midpoint only once its bracket is NARROW or less, and at most SPARE of them a halving: a
# healthy SA resolves a few millivolts well inside READ.
SAMPLES = 32
LIMIT = 0.04
HALVINGS = 7
NARROW = 0.0025
SPARE = 2
SEED = 1

# load: capacitance at this frequency, energy over the last CYCLES of CYCLES + 1 decisions
FREQUENCY = 100e6
CYCLES = 2
SWING = 0.05


def say(text):
    print(f"rx_sa: {text}", file=sys.stderr, flush=True)


def sa_with_load(name, inp, clock, reference="cm"):
    """One SA clocked as in the lane, q into the retime latch.

    An inv_4 stands in for the trim's output stage, then the SA's own buf_4. inn takes its reference
    (cm) through the same 100 ohm as inp takes its source, because the pair's kickback into one stiff
    input and one resistive input reads as an offset of several millivolts.
    """
    return [f"Rn{name} {reference} inn{name} 100",
            f"Xdr{name} ct{name} {clock} vdd 0 sg13g2_inv_4",
            f"Xcb{name} ck{name} ct{name} vdd 0 sg13g2_buf_4",
            f"Xwck{name} ck{name} 0 cparasitic c=3f",
            f"Xsa{name} {inp} inn{name} ck{name} q{name} qb{name} vdd 0 rx_sa",
            f"Xwq{name} q{name} 0 cparasitic c=3f",
            f"Xrm{name} q{name} 0 vdd m{name} vdd 0 dlatch"]


def supplies(pulses=1):
    """Supply, common mode and the clock source, falling at CLOCK (and every PERIOD after)."""
    vdd = spice.vdd()
    if pulses == 1:
        source = f"pwl(0 {vdd} {CLOCK - EDGE / 2:.4e} {vdd} {CLOCK + EDGE / 2:.4e} 0)"
    else:
        source = f"pulse({vdd} 0 {CLOCK - EDGE / 2:.4e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} {PERIOD})"
    return ["Vdd vdd 0 {vdd}", f"Vcm cm 0 {vdd / 2:.4f}", f"Vck cks 0 {source}"]


def control(names, stop):
    probes = " ".join(f"v(q{n})" for n in names)
    return [".control", "set num_threads=1", f"tran 1p {stop:.4e} 0 {TMAX:.1e}", "rusage",
            f"wrdata waves.dat v(ck{names[0]}) {probes}", ".endc"]


def decisions(folder, name, names, rises):
    """The SA clock pin's rising edges and, after each, every SA's decision read READ after it:
    1 for high, 0 for low and -1 for one still unresolved."""
    waves = read_wrdata(folder / "waves.dat", ["ck"] + names)
    (folder / "waves.dat").rename(folder / f"{name}.dat")
    time, half = waves["time"], spice.vdd() / 2
    pins = crossings(time, waves["ck"], half, +1)
    if pins.size != rises:
        raise ValueError(f"{name}: the SA clock rose {pins.size} times, not {rises}")
    if pins[0] - CLOCK > PIN:
        raise ValueError(f"{name}: the SA clock pin rose {(pins[0] - CLOCK) * 1e12:.0f} ps after the source")
    if pins[-1] + READ > time[-1]:
        raise ValueError(f"{name}: the run ends before the decisions are read")
    rows = []
    for pin in pins:
        q = np.array([np.interp(pin + READ, time, waves[n]) for n in names])
        rows.append(np.where(q > 1.6 * half, 1, np.where(q < 0.4 * half, 0, -1)))
    return pins, rows


def run(folder, title, name, lines, names, stop, rises=1):
    log = spice.run(title, "\n".join(lines + control(names, stop)), folder, name)
    pins, rows = decisions(folder, name, names, rises)
    return pins, rows, spice.cpu_seconds(log)


# aperture

def step_lines(name, small, large, at):
    cm = spice.vdd() / 2
    return [f"Vi{name} i{name} 0 pwl(0 {cm - small:.4f} {at - STEP_RAMP / 2:.5e} {cm - small:.4f} "
            f"{at + STEP_RAMP / 2:.5e} {cm + large:.4f})",
            f"Ri{name} i{name} inp{name} 100", *sa_with_load(name, f"inp{name}", "cks")]


def aperture_round(folder, number, points):
    """One deck with an SA for each step time of each group; POINTS run from the source edge."""
    lines, names = supplies(), []
    for group, times in points.items():
        small, large = STEPS[group]
        for i, t in enumerate(times):
            name = f"{group[0]}{i}"
            lines += step_lines(name, small, large, CLOCK + t)
            names.append(name)
    say(f"aperture round {number} of {len(ROUNDS)}, {len(names)} SAs")
    pins, (row,), cpu = run(folder, f"rx_sa aperture, round {number}", f"aperture_{number}", lines, names,
                            CLOCK + PIN + READ)
    decided, start = {}, 0
    for group, times in points.items():
        decided[group] = row[start:start + len(times)]
        start += len(times)
    return pins[0], decided, cpu


def aperture_points(folder):
    """10 % and 90 % points after the SA clock pin's rising edge, and the CPU seconds."""
    first = np.linspace(*WINDOW, ROUNDS[0])
    pin, decided, cpu = aperture_round(folder, 1, {group: first for group in STEPS})
    brackets = {}
    for group in STEPS:
        try:
            brackets[group] = bracket(*settle(first, decided[group]))
        except ValueError as problem:
            raise ValueError(f"aperture, {group} steps over the first window: {problem}") from None
    for number, count in enumerate(ROUNDS[1:], start=2):
        points = {group: inside(*brackets[group], count) for group in STEPS}
        pin, decided, more = aperture_round(folder, number, points)
        cpu += more
        brackets = {group: narrow(*brackets[group], *settle(points[group], decided[group])) for group in STEPS}
    early, late = (np.mean(brackets[group]) + CLOCK - pin for group in STEPS)
    return early, late, cpu


# trips

def trip_round(folder, number, points):
    """Group l first decides on cm - FIRST, then on cm + x for each x of POINTS['l']; group h the mirror."""
    cm = spice.vdd() / 2
    second = CLOCK + PERIOD
    lines, names = supplies(pulses=2), []
    for group, sign in (("l", -1), ("h", +1)):
        for i, x in enumerate(points[group]):
            name = f"{group}{i}"
            first, then = cm + sign * FIRST, cm - sign * x
            lines += [f"Vi{name} i{name} 0 pwl(0 {first:.4f} {second - PERIOD / 4:.4e} {first:.4f} "
                      f"{second - PERIOD / 4 + EDGE:.4e} {then:.5f})",
                      f"Ri{name} i{name} inp{name} 100", *sa_with_load(name, f"inp{name}", "cks")]
            names.append(name)
    say(f"decisions against the last one, round {number} of {len(TRIP_ROUNDS)}, {len(names)} SAs")
    _, (first_row, second_row), cpu = run(folder, f"rx_sa decisions against the last one, round {number}",
                                          f"trip_{number}", lines, names, second + PIN + READ, rises=2)
    count = len(points["l"])
    if np.any(first_row[:count] != 0) or np.any(first_row[count:] != 1):
        raise ValueError(f"a first decision on {FIRST * 1e3:.0f} mV was wrong or unresolved")
    # 1 while the second decision keeps the first one's side
    second = {"l": second_row[:count], "h": second_row[count:]}
    return {group: np.where(row == -1, -1, (row == side).astype(int))
            for (group, row), side in zip(second.items(), (0, 1))}, cpu


def trips(folder):
    """Input that overturns a low decision (positive) and a high one (negative), in volts."""
    first = np.linspace(*TRIP_WINDOW, TRIP_ROUNDS[0])
    kept, cpu = trip_round(folder, 1, {"l": first, "h": first})
    brackets = {}
    for group in kept:
        try:
            brackets[group] = bracket(*settle(first, kept[group]))
        except ValueError as problem:
            raise ValueError(f"no turn of the second decision between {TRIP_WINDOW[0] * 1e3:.0f} and "
                             f"{TRIP_WINDOW[1] * 1e3:.0f} mV: {problem}") from None
    for number, count in enumerate(TRIP_ROUNDS[1:], start=2):
        points = {group: inside(*brackets[group], count) for group in kept}
        kept, spent = trip_round(folder, number, points)
        cpu += spent
        brackets = {group: narrow(*brackets[group], *settle(points[group], kept[group])) for group in kept}
    return float(np.mean(brackets["l"])), -float(np.mean(brackets["h"])), cpu


# junction current

def junction_devices(netlist_text):
    """Instance names of the NMOS in rx_sa, lower case, from the netlist that the decks include."""
    text = re.sub(r"\n\s*\+", " ", netlist_text)
    cell = re.search(r"^\s*\.subckt\s+rx_sa\s.*?^\s*\.ends", text, re.I | re.M | re.S)
    if not cell:
        raise ValueError("the netlist has no subcircuit rx_sa")
    devices = []
    for line in cell.group(0).splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX" and "sg13_lv_nmos" in (w.lower() for w in words):
            devices.append(words[0].lower())
    if not devices:
        raise ValueError("rx_sa holds no sg13_lv_nmos")
    return devices


def junction_vectors(devices, sa="xsaj"):
    return [f"@n.{sa}.{device}.nsg13_lv_nmos[{pin}]" for device in devices for pin in ("ijs", "ijd")]


def junction_deck(devices):
    """One SA as in the lane deciding low and then high on complementary full-swing inputs, as between
    data crossings; its vt and the source and drain junction currents of every NMOS it holds."""
    vdd = spice.vdd()
    flip, end = JUNCTION_WINDOW
    lines = supplies(pulses=2)
    for source, first in (("ij", 0.0), ("nj", vdd)):
        lines.append(f"V{source} {source} 0 pwl(0 {first:.4f} {flip:.4e} {first:.4f} {flip + EDGE:.4e} "
                     f"{vdd - first:.4f})")
    lines += ["Rij ij inpj 100", *sa_with_load("j", "inpj", "cks", reference="nj")]
    vectors = " ".join(junction_vectors(devices))
    # Taken from PSP's ijs and ijd, each device's DC source and drain junction currents (positive when
    # forward). The bulk pin's current is mostly capacitive charge, tens of uA on an edge against nA.
    lines += [".control", "set num_threads=1", f"save ckj qj xsaj.vt {vectors}",
              f"tran 1p {end + TMAX:.4e} 0 {TMAX:.1e}", "rusage",
              "wrdata waves.dat v(ckj) v(qj)", f"wrdata junction_currents.dat v(xsaj.vt) {vectors}", ".endc"]
    return "\n".join(lines)


def mean_over(time, value, begin, end):
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.concatenate(([np.interp(begin, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.trapezoid(values, points)) / (end - begin)


def junction_figures(path, devices):
    """Lowest vt in volts, and the peak and the mean over JUNCTION_WINDOW of the forward current summed
    over every junction of the SA's NMOS, in uA. A reverse-biased junction's leakage is left out, so
    that it does not cancel forward current elsewhere."""
    vectors = junction_vectors(devices)
    waves = read_wrdata(path, ["vt"] + vectors)
    time = waves["time"]
    if not all(np.all(np.isfinite(waves[name])) for name in waves):
        raise ValueError(f"{path}: a junction waveform is not finite")
    if time[-1] < JUNCTION_WINDOW[1]:
        raise ValueError(f"{path}: the run ends before the clock period of the mean")
    forward = sum(np.clip(waves[name], 0, None) for name in vectors)
    return {"vt_min_v": float(np.min(waves["vt"])), "junction_peak_ua": float(np.max(forward)) * 1e6,
            "junction_mean_ua": mean_over(time, forward, *JUNCTION_WINDOW) * 1e6}


def junction(folder):
    """The junction figures and the CPU seconds."""
    devices = junction_devices(spice.netlist(folder).read_text())
    say(f"junction current of the boost, {len(devices)} NMOS")
    log = spice.run("rx_sa junction current of the boost", junction_deck(devices), folder, "junction")
    _, rows = decisions(folder, "junction", ["j"], 2)
    if [int(row[0]) for row in rows] != [0, 1]:
        raise ValueError(f"the junction deck's SA decided {[int(row[0]) for row in rows]}, not [0, 1]")
    return junction_figures(folder / "junction_currents.dat", devices), spice.cpu_seconds(log)


# offset

@contextmanager
def mismatch():
    """Decks written inside take the kit's mismatch models: by hand, the corner's header with a fixed
    seed; under signoff, its header as given, which has them only in a sampled run."""
    if spice.under_signoff():
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        if "_mismatch" not in text:
            raise LookupError("signoff's header has no mismatch models (the run is not a sample)")
        yield
        return
    plain = spice.header

    def header(folder):
        path = plain(folder)
        text = re.sub(r"(cornerMOS(?:lv|hv)\.lib) (mos_\w+)", r"\1 \2_mismatch", path.read_text())
        path.write_text(re.sub(r"\.option seed=\d+", f".option seed={SEED}", text))
        return path

    spice.header = header
    try:
        yield
    finally:
        spice.header = plain


def offset_round(folder, number, low, high):
    cm = spice.vdd() / 2
    lines, names = supplies(), []
    for i, x in enumerate((low + high) / 2):
        name = f"o{i}"
        lines += [f"Vi{name} i{name} 0 {cm + x:.6f}", f"Ri{name} i{name} inp{name} 100",
                  *sa_with_load(name, f"inp{name}", "cks")]
        names.append(name)
    say(f"offset, halving {number} of {HALVINGS}, {len(names)} mismatched SAs")
    _, (row,), cpu = run(folder, f"rx_sa offset, halving {number}", f"offset_{number}", lines, names,
                         CLOCK + PIN + READ)
    open_ = row == -1
    if open_.sum() > SPARE or np.any(high[open_] - low[open_] > NARROW):
        raise ValueError(f"offset, halving {number}: {int(open_.sum())} SAs unresolved on a bracket of "
                         f"{np.max(high[open_] - low[open_]) * 1e3:.1f} mV")
    return row, cpu


def offset_figures(folder):
    """Each mismatched SA's offset (inp - inn at its turn), in volts, and the CPU seconds.

    Every halving is a new deck of the same SAs in the same order, so the kit's mismatch draws,
    fixed by the seed, fall on the same devices each time.
    """
    low, high = np.full(SAMPLES, -LIMIT), np.full(SAMPLES, LIMIT)
    cpu = 0.0
    with mismatch():
        for number in range(1, HALVINGS + 1):
            decided, spent = offset_round(folder, number, low, high)
            low, high = halve(low, high, decided)
            cpu += spent
    return offsets(low, high, LIMIT), cpu


# load

def load_deck():
    """One SA as in the lane on supplies of its own, deciding on inputs that alternate by +-SWING; SAs
    held with their clock low and high for the capacitance of inp, of the clock pin and of the
    buffer input that the trim drives."""
    vdd = spice.vdd()
    cm = vdd / 2
    stop = CLOCK + (CYCLES + 1) * PERIOD
    lines = supplies(pulses=2) + [
        "Vsa vsa 0 {vdd}", "Vcb vcb 0 {vdd}", f"Vnn nn 0 {cm - SWING:.4f}",
        f"Vi i 0 pulse({cm + SWING:.4f} {cm - SWING:.4f} {CLOCK + 3 * PERIOD / 4:.4e} {EDGE} {EDGE} "
        f"{PERIOD - EDGE:.4e} {2 * PERIOD:.4e})",
        "Ri i inp 100", "Rn cm inn 100",
        "Xdr ct cks vdd 0 sg13g2_inv_4", "Xcb ck ct vcb 0 sg13g2_buf_4", "Xwck ck 0 cparasitic c=3f",
        "Xsa inp inn ck q qb vsa 0 rx_sa", "Xwq q 0 cparasitic c=3f", "Xrm q 0 vdd m vdd 0 dlatch"]
    # every AC source drives its own SA, whose other pins are AC ground
    lines.append(f"Vpp pp 0 {cm:.4f}")
    for name, level in (("low", "0"), ("high", "{vdd}")):
        lines += [f"Vp{name} p{name} 0 {cm:.4f} ac 1", f"Vc{name} c{name} 0 {level}",
                  f"Xs{name} p{name} nn c{name} qs{name} qbs{name} vdd 0 rx_sa",
                  f"Vk{name} k{name} 0 {level} ac 1", f"Xk{name} pp nn k{name} qk{name} qbk{name} vdd 0 rx_sa",
                  f"Vb{name} b{name} 0 {level} ac 1", f"Xbb{name} kb{name} b{name} vdd 0 sg13g2_buf_4",
                  f"Xwb{name} kb{name} 0 cparasitic c=3f", f"Xb{name} pp nn kb{name} qb{name} qbb{name} vdd 0 rx_sa"]
    begin, end = CLOCK + PERIOD / 2, CLOCK + (CYCLES + 0.5) * PERIOD
    omega = f"(2 * pi * {FREQUENCY:.4e})"
    lets = [f"let {figure}_{name} = -imag(i(v{source}{name})) / {omega}"
            for figure, source in (("c_input", "p"), ("c_clock_pin", "k"), ("c_buffer", "b"))
            for name in ("low", "high")]
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:.4e} {FREQUENCY:.4e}", *lets,
              "print " + " ".join(let.split()[1] for let in lets),
              f"tran 1p {stop:.4e} 0 {TMAX:.1e}",
              f"meas tran q_sa integ i(vsa) from={begin:.4e} to={end:.4e}",
              f"meas tran q_buffer integ i(vcb) from={begin:.4e} to={end:.4e}",
              "rusage", ".endc"]
    return "\n".join(lines)


def load_figures(text):
    """Capacitances in fF and energies of one decision in fJ from the load deck's log."""
    found = spice.measures(text)
    names = [f"{figure}_{name}" for figure in ("c_input", "c_clock_pin", "c_buffer") for name in ("low", "high")]
    missing = [n for n in names + ["q_sa", "q_buffer"] if n not in found]
    if missing:
        raise ValueError(f"the load deck printed no {', '.join(missing)}")
    figures = {f"sa_{n.removeprefix('c_')}_ff": found[n] * 1e15 for n in names}
    for name, charge in (("sa", found["q_sa"]), ("sa_clock_buffer", found["q_buffer"])):
        figures[f"{name}_energy_fj"] = -charge * spice.vdd() / CYCLES * 1e15
    bad = [n for n, v in figures.items() if not v > 0]
    if bad:
        raise ValueError(f"the load deck gave no positive {', '.join(bad)}")
    return figures


def main():
    global SEED
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default: the runner's)")
    parser.add_argument("--parts", default=",".join(PARTS), help=f"some of {', '.join(PARTS)}")
    parser.add_argument("--seed", type=int, default=SEED, help="mismatch seed of the offset decks by hand")
    args = parser.parse_args()
    parts = [p for p in args.parts.split(",") if p]
    if not parts or any(p not in PARTS for p in parts):
        parser.error(f"--parts takes some of {', '.join(PARTS)}")
    SEED = args.seed
    folder = args.folder.resolve() if args.folder else spice.run_folder("rx_sa")
    folder.mkdir(parents=True, exist_ok=True)
    figures, cpu = {}, 0.0
    try:
        if "aperture" in parts:
            early, late, spent = aperture_points(folder)
            figures.update(sa_aperture_ps=aperture(early, late) * 1e12, sa_aperture_start_ps=early * 1e12)
            cpu += spent
        if "trips" in parts:
            after_low, after_high, spent = trips(folder)
            figures.update(sa_trip_after_low_mv=after_low * 1e3, sa_trip_after_high_mv=after_high * 1e3)
            cpu += spent
            found, spent = junction(folder)
            figures.update(found)
            cpu += spent
        if "offset" in parts:
            found, spent = offset_figures(folder / "offset")
            figures.update(sa_offset_sigma_mv=sigma(found) * 1e3, sa_offset_mean_mv=float(np.mean(found)) * 1e3,
                           sa_offset_samples=float(found.size))
            cpu += spent
        if "load" in parts:
            say("input and clock capacitance, energy of a decision")
            log = spice.run("rx_sa load and energy", load_deck(), folder, "load")
            figures.update(load_figures(log))
            cpu += spice.cpu_seconds(log)
    except (spice.SpiceError, ValueError, LookupError, OSError) as problem:
        print(f"rx_sa bench failed: {problem}", file=sys.stderr)
        print(f"cpu_s = {spice.spent():.1f}")  # what the runs before the failure spent
        return 1
    figures["cpu_s"] = cpu
    # the junction currents run from fA when cold to nA when hot, so they keep significant digits
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if name.startswith("junction_") else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
