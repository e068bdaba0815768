#!/usr/bin/env python3
"""Link model and transistor lane: training on the model, then PRBS7 through the lane on the codes it found."""

import argparse
import importlib.util
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirwave import rxorder, spice  # noqa: E402
from pirwave.characterise import SPINE_WIRE_FF, Progress  # noqa: E402
from pirwave.lane_measure import (SUPPLY_PARTS, align, clock_spacing, energy, eye_opening,  # noqa: E402
                                  lane_energy, level_drift, model_error_pct, pair_spacing, phase_offsets,
                                  position_error, rising_edges, sa_positions, sample_words, settled_offsets,
                                  settling_time, spacing_errors, time_below)
from pirwave.prbs import prbs7, prbs9  # noqa: E402
from pirwave.ripple import RIPPLE_MV, RIPPLE_SEED, RIPPLE_STEP_PS, pwl_source  # noqa: E402
from pirwave.waves import crossings, read_wrdata  # noqa: E402

RATE_GBPS = 1.6
EDGE = 40e-12
CLOCK_TO_Q = 100e-12

CHECK_WORDS = 17
SETUP = 50e-12
HOLD = 30e-12
THRESHOLD = 0.05
SPINE_LANES = 15

# a seed that opens on a busy stretch of PRBS7, so the launch pass sees enough edges
PRBS_SEED = 0x33
# the two neighbour pairs run PRBS9 from different states, so they never switch together
NEIGHBOUR_SEED = 0x1FF
CLOCK_NEIGHBOUR_SEED = 0x0A5

# The DLL starts as after idle: settled on the DLL alone, its reference then stopped low until the
# delay line emptied, and its detector not yet armed. The clock lane's first pulse leads the next one
# by five UI instead of four, so the first feedback edge arrives a UI ahead of the next reference
# edge, with time to arm the detector. Its dn pulse is taken up by starting vctl that much higher,
# found on the DLL alone.
CLOCK_WORD = (1, 1, 0, 0, 1, 1, 0, 0)
CLOCK_FIRST_WORD = (0, 0, 0, 1, 1, 0, 0, 0)
# the detector's storage nodes: not armed, neither flop set
DETECTOR_STATE = {"xdll.xpd.aqb": 1.0, "xdll.xpd.arm": 0.0, "xdll.xpd.rstu": 1.0, "xdll.xpd.un": 0.0,
                  "xdll.xpd.uqb": 1.0, "xdll.up": 0.0, "xdll.xpd.dnn": 1.0, "xdll.xpd.dqb": 1.0, "xdll.dn": 0.0}
SPINE_LOAD = 340e-15

# reference periods of the DLL-alone run; its last SETTLED_EDGES edges give the settled spacing
SETTLE_PERIODS = 32
SETTLED_EDGES = 8
# A phase offset counts as settled within 5 ps of its settled value. What is left at the first
# checked edge adds straight to the SA clock wander, whose row is 20 ps and which is about 6 ps
# once the DLL has settled.
SETTLE_TOLERANCE = 5e-12
# DLL-alone runs from the handed state that look for the vctl offset taking up the first dn pulse
RESTARTS = 5

# whole words of idle zeros on the clock lane before the lane starts
IDLE_WORDS = 2

# the five independent block characterisations of the model, one ngspice each
MODEL_JOBS = 5

LEVELS = ("tx_lane", "route", "route_clock", "rx_lane", "dll")
CELLS = ("bump_esd", "rx_clkbuf", "tx_driver")

# counted supplies (see lane_energy); the bench's RTL stand-ins, neighbours and other lanes' spine loads are not
SUPPLIES = SUPPLY_PARTS
UNCOUNTED = ("vbench", "vagg", "vspine")


class LaneError(RuntimeError):
    pass


class Timing:
    """Bit, clock and run times of the lane at one line rate, in seconds."""

    def __init__(self, rate_gbps=RATE_GBPS):
        if not 0.5 <= rate_gbps <= 4.0:
            raise LaneError(f"line rate {rate_gbps} Gb/s is out of range (0.5 to 4)")
        self.rate = rate_gbps
        self.ui_ps = round(1000.0 / rate_gbps, 3)
        self.ui = self.ui_ps * 1e-12
        self.period = 4 * self.ui
        self.word = 8 * self.ui
        self.launch_stop = 32 * self.ui
        self.launch_settle = 10 * self.ui
        # The first dn pulse after the start ramps vctl down while the second reference edge crosses
        # the line, so that edge's SA clocks come out 10 to 44 ps early; checks begin a period after it.
        self.check_start = 28 * self.ui
        self.first_period = 5 * self.ui


# block sources

def block_includes(netlist_text):
    """Include lines for the levels; the leaf cells come with the netlist."""
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.I | re.M)}
    missing = [name for name in CELLS if name not in defined]
    missing += [name for name in LEVELS if not (ROOT / "levels" / f"{name}.sp").is_file()]
    if missing:
        raise LaneError(f"the lane has no {', '.join(missing)}")
    return [f".include {ROOT / 'levels' / f'{name}.sp'}" for name in LEVELS]


def sense_clocks():
    """Nets of the four SA clocks inside rx_lane, from the ck pin of each rx_sa."""
    text = (ROOT / "levels" / "rx_lane.sp").read_text()
    nets = [line.split()[3] for line in text.splitlines()
            if line.strip() and line.split()[0].lower().startswith("x") and line.split()[-1] == "rx_sa"]
    if len(nets) != 4:
        raise LaneError(f"expected four rx_sa in rx_lane, found {len(nets)}")
    return nets


def stage_vctl(folder, timing):
    """vctl that puts each DLL stage at one UI from this run's own stage characterisation, and its CPU time."""
    path = ROOT / "benches" / "stage_char.py"
    module_spec = importlib.util.spec_from_file_location("stage_char", path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    vctl, cpu = module.characterise(folder, target=timing.ui)
    return float(vctl), float(cpu)


# sources

def pwl(points):
    return "PWL(" + " ".join(f"{t:.5g} {v:.4g}" for t, v in points) + ")"


def bit_pwl(bits, slot, start, high):
    """PWL of BITS, each SLOT long from START, with 40 ps edges centred on the slot boundaries."""
    points = [(0.0, high * bits[0])]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            at = start + n * slot
            if at - EDGE / 2 <= points[-1][0]:
                continue
            points += [(at - EDGE / 2, high * bits[n - 1]), (at + EDGE / 2, high * bits[n])]
    return pwl(points)


def code_nets(phase, trim, supply):
    select = [supply if k == phase else "0" for k in range(4)]
    trims = [supply if (trim >> k) & 1 else "0" for k in range(5)]
    return select, trims


def sent_bits(stop, timing):
    return prbs7(8 * (int(stop / timing.word) + 3), seed=PRBS_SEED)


def supplies(names):
    return [f"V{name} {name} 0 {{vdd}}" for name in names]


def ripple_seeds(names):
    """One ripple seed for each supply net, in the order given."""
    return {name: RIPPLE_SEED + k for k, name in enumerate(names)}


def rippled_supplies(names, volts, stop):
    return [pwl_source(name, name, "0", volts, stop, seed=seed) for name, seed in ripple_seeds(names).items()]


def transmit_front(words, volts, timing):
    """Bench phases and clk200 on vph, and the TX RTL outputs on vbench."""
    lines = ["\n* TX phases and clk200 through 100 ohm into kit buffers on vph, which feed the data and clock lanes"]
    for k in range(4):
        lines.append(f"Vph{k} ph{k}s 0 PULSE(0 {volts} {k * timing.ui:.5g} {EDGE:.3g} {EDGE:.3g} "
                     f"{timing.period / 2 - EDGE:.5g} {timing.period:.5g})")
        lines.append(f"Rph{k} ph{k}s ph{k}r 100")
        lines.append(f"Xph{k} ph{k} ph{k}r vph 0 sg13g2_buf_8")
    lines.append(f"Vclk clks 0 PULSE(0 {volts} 0 {EDGE:.3g} {EDGE:.3g} {timing.word / 2 - EDGE:.5g} {timing.word:.5g})")
    lines.append("Rclk clks clkr 100")
    lines.append("Xclk clk200 clkr vph 0 sg13g2_buf_8")

    lines.append("\n* TX RTL outputs: PWL edges a flop's clock-to-q after clk200, through kit buffers")
    for k in range(8):
        lines.append(f"Vd{k} d{k}s 0 {bit_pwl(words[:, k], timing.word, CLOCK_TO_Q, volts)}")
        lines.append(f"Rd{k} d{k}s d{k} 100")
        lines.append(f"Xf{k} b{k} d{k} vbench 0 sg13g2_buf_2")
    return lines


def neighbour(name, true_net, complement_net, bits, shift, volts, timing):
    """A neighbour pair sending BITS through tx_driver and bump_esd, like the victim, on vagg."""
    lines = []
    for side, net, values in (("t", true_net, bits), ("c", complement_net, 1 - bits)):
        lines.append(f"V{name}{side} {name}{side}s 0 {bit_pwl(values, timing.ui, shift, volts)}")
        lines.append(f"R{name}{side} {name}{side}s {name}{side}r 100")
        lines.append(f"X{name}{side}b {name}{side}m {name}{side}r vagg 0 sg13g2_buf_4")
        lines.append(f"X{name}{side}d {name}{side}m {net} vagg 0 tx_driver")
        lines.append(f"X{name}{side}p {net} vagg 0 bump_esd")
    return lines


def control(stop, probes, output, lets=()):
    # The 20 ps step is ngspice's largest step as well; 2 ps doubled the CPU time.
    return "\n".join([".option klu", ".control", "set num_threads=1", f"tran 20p {stop:.5g} uic", *lets,
                      f"wrdata {output} {' '.join(probes)}", "rusage", ".endc"])


# launch pass

def launch_deck(includes, stop, volts, timing):
    """The victim's TX and the neighbour's driver into bumps and the first segment and pairs."""
    words = sent_bits(stop, timing).reshape(-1, 8)
    lines = list(includes) + supplies(SUPPLIES + UNCOUNTED)
    lines += transmit_front(words, volts, timing)
    lines.append("\n* victim TX and a neighbour pair into the first segment and its pairs")
    lines.append("Xtx b0 b1 b2 b3 b4 b5 b6 b7 clk200 ph0 ph1 ph2 ph3 txt txc vtx 0 tx_lane")
    lines.append("Xbtt txt vtx 0 bump_esd")
    lines.append("Xbtc txc vtx 0 bump_esd")
    aggressor = prbs9(int(stop / timing.ui) + 16, seed=NEIGHBOUR_SEED)
    lines += neighbour("a", "agt", "agc", aggressor, 0.0, volts, timing)
    lines.append("Xseg txt txc agt agc st sc sa sac 0 segment")
    lines.append("Xpt st sc lt lc vrep 0 rep_pair")
    lines.append("Xpa sa sac la lac vagg 0 rep_pair")
    lines.append(control(stop, ["launch", "aggressor"], "launch.dat",
                         ["let launch = v(txt) - v(txc)", "let aggressor = v(agt) - v(agc)"]))
    return "\n".join(lines)


def folded_phase(times, timing):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times) / timing.ui)))
    return float(np.mod(angle * timing.ui / (2 * np.pi), timing.ui))


def launch_phase(waves, name, start, timing):
    times = crossings(waves["time"], waves[name], 0.0)
    times = times[times > start]
    if times.size < 4:
        raise LaneError(f"no edges on {name}")
    return folded_phase(times, timing)


def wrap(value, timing):
    return (value + timing.ui / 2) % timing.ui - timing.ui / 2


def neighbour_shift(folder, includes, volts, timing):
    """How much later the neighbours' sources must switch for their launched edges to meet the victim's."""
    body = launch_deck(includes, timing.launch_stop, volts, timing)
    log = spice.run("pirwave lane, launch pass of the victim TX and a neighbour pair", body, folder, "launch")
    waves = read_wrdata(Path(folder) / "launch.dat", ["launch", "aggressor"])
    if waves["time"][-1] < timing.launch_stop * 0.999:
        raise LaneError(f"launch pass stopped at {waves['time'][-1]:.3g} s")
    shift = wrap(launch_phase(waves, "launch", timing.launch_settle, timing)
                 - launch_phase(waves, "aggressor", timing.launch_settle, timing), timing)
    return shift, spice.cpu_seconds(log)


# DLL start

def clock_words(count):
    """Words of the clock lane: the first pulse a UI early, then 1100 in every UI group."""
    words = np.tile(np.array(CLOCK_WORD, dtype=np.int8), (count, 1))
    words[0] = CLOCK_FIRST_WORD
    return words


def clock_pwl(volts, first, stop, timing):
    """Reference for the DLL alone: rising edges at FIRST, five UI later and every period after."""
    points = [(0.0, 0.0)]
    rise = first
    high = 2 * timing.ui
    while rise < stop:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, volts), (rise + high - EDGE / 2, volts),
                   (rise + high + EDGE / 2, 0.0)]
        rise += timing.first_period if rise == first else timing.period
    return pwl(points)


def dll_alone(volts, first, stop, timing, hold=None):
    """The DLL with its spines and vbias loaded, fed from a kit buffer, start low."""
    lines = [f".include {ROOT / 'levels' / 'dll.sp'}", "Vvdl vdl 0 {vdd}", "Vvbench vbench 0 {vdd}",
             f"Vref refs 0 {clock_pwl(volts, first, stop, timing)}", "Rref refs refr 100",
             "Xref ref refr vbench 0 sg13g2_buf_4",
             "Xdll ref 0 p0 p1 p2 p3 vctl vbias lock vdl 0 dll"]
    lines += [f"Xwspine{k} p{k} 0 cparasitic c={SPINE_LOAD * 1e15:.0f}f" for k in range(4)]
    lines.append("Xwbias vbias 0 cparasitic c=100f")
    if hold is not None:
        lines.append(f"Vhold vctl 0 {hold:.6g}")
    return lines


OP_LINE = re.compile(r"^\s*(?:v\()?([a-z0-9_.#]+)\)?\s*=\s*([-+0-9.e]+)\s*$", re.I | re.M)


def dll_state(folder, vctl, volts, timing):
    """Every DLL node at rest with the reference low and vctl held, the detector not armed."""
    lines = dll_alone(volts, 1e-9, 2e-9, timing, hold=vctl)
    lines += [".control", "set num_threads=1", "op", "print all", "rusage", ".endc"]
    log = spice.run("pirwave lane, DLL at rest for its start", "\n".join(lines), folder, "dll_rest")
    nodes = {name.lower(): float(value) for name, value in OP_LINE.findall(log)
             if "#" not in name and (name.lower().startswith("xdll.") or name.lower() in
                                     ("vctl", "vbias", "lock", "p0", "p1", "p2", "p3"))}
    missing = [name for name in DETECTOR_STATE if name not in nodes]
    if missing or len(nodes) < 100:
        raise LaneError(f"the DLL at rest has no {', '.join(missing) or 'node list'}")
    nodes.update({name: share * volts for name, share in DETECTOR_STATE.items()})
    nodes["vctl"] = vctl
    return nodes, spice.cpu_seconds(log)


def ic_lines(state):
    names = sorted(state)
    return [".ic " + " ".join(f"v({name})={state[name]:.5g}" for name in names[n:n + 8])
            for n in range(0, len(names), 8)]


def first_pulse(folder, vctl, volts, name, timing):
    """vctl after the DLL alone, started as in the lane, has taken its first dn pulse."""
    state, cpu_rest = dll_state(folder, vctl, volts, timing)
    first = 1e-9
    settled = first + timing.first_period + 2.0e-9
    lines = dll_alone(volts, first, settled, timing) + ic_lines(state)
    lines.append(control(settled + 0.2e-9, ["v(vctl)"], f"{name}.dat"))
    log = spice.run("pirwave lane, the DLL's first pulse alone", "\n".join(lines), folder, name)
    waves = read_wrdata(Path(folder) / f"{name}.dat", ["v(vctl)"])
    after = float(np.interp(settled, waves["time"], waves["v(vctl)"]))
    return after, cpu_rest + spice.cpu_seconds(log)


def start_vctl(folder, locked, volts, timing):
    """vctl to start the lane from, so that the first dn pulse leaves it at LOCKED."""
    folder = Path(folder) / "dll_start"
    low, cpu_low = first_pulse(folder, locked, volts, "pulse_a", timing)
    guess = locked + 1.2 * (locked - low)
    high, cpu_high = first_pulse(folder, guess, volts, "pulse_b", timing)
    if not high > low:
        raise LaneError("the DLL's first pulse does not follow the start vctl")
    start = locked + (locked - low) * (guess - locked) / (high - low)
    check, cpu_check = first_pulse(folder, start, volts, "pulse_c", timing)
    return start, check, cpu_low + cpu_high + cpu_check


def dll_node(name):
    """A DLL node that .ic can set; the inner nodes of the kit's transistor models (with #) can't be."""
    return "#" not in name and (name.startswith("xdll.") or name in ("vctl", "vbias", "lock", "p0", "p1", "p2", "p3"))


def loop_node(name):
    """The loop filter, pump and bias nodes, which the handed state takes from the running DLL."""
    return name in ("vctl", "vbias") or name.startswith(("xdll.xcp.", "xdll.xbi."))


def settle_times(timing):
    """First and last reference edge, quiet instant and end of the DLL-alone run, in seconds."""
    first = timing.period
    last = first + timing.first_period + (SETTLE_PERIODS - 1) * timing.period
    quiet = last + 3 * timing.ui
    return first, last, quiet, quiet + 2 * timing.period


def dll_settle(folder, start, volts, timing):
    """The DLL alone from START until its phases settle, then with its reference stopped low.

    Returns its settling figures (time after the first reference edge, settled offsets of the phases
    from P0 and vctl over the settled periods), the loop's nodes at a quiet instant after the last
    edge, every other DLL node once that edge has left the line, the bench's reference nodes then,
    and the CPU time.
    """
    rest, cpu_rest = dll_state(folder, start, volts, timing)
    first, last, quiet, end = settle_times(timing)
    step = 2 * timing.period
    if abs(quiet / step - round(quiet / step)) > 1e-6:
        raise LaneError("the DLL-alone run's quiet instant is not a written point")
    probes = [f"v(p{k})" for k in range(4)] + ["v(vctl)", "v(xdll.up)", "v(xdll.dn)"]
    lines = dll_alone(volts, first, last + EDGE, timing) + ic_lines(rest)
    # Every node is written only every two periods, which puts points on the quiet instant and the
    # end; the 20 ps largest step is given, as ngspice would take the output step otherwise.
    lines += [".option klu", ".control", "set num_threads=1", f"tran {step:.6g} {end:.6g} 0 20p uic",
              f"wrdata dll_settle.dat {' '.join(probes)}", "linearize", "set filetype=ascii",
              "write dll_settle.raw", "rusage", ".endc"]
    log = spice.run("pirwave lane, the DLL alone until its phases settle, then its reference stopped",
                    "\n".join(lines), folder, "dll_settle")
    waves = read_wrdata(Path(folder) / "dll_settle.dat", probes)
    time = waves["time"]
    if time[-1] < end * 0.999:
        raise LaneError(f"the DLL-alone run stopped at {time[-1]:.3g} s")

    # settling of the phase offsets
    spines = [rising_edges(time, waves[f"v(p{k})"], volts / 2) for k in range(4)]
    try:
        edges, offsets = phase_offsets(spines, first, last + 2 * timing.period, timing.period)
        settled = settled_offsets(offsets, SETTLED_EDGES)
        settled_at = settling_time(edges, spacing_errors(offsets, settled), SETTLE_TOLERANCE)
    except ValueError as failed:
        raise LaneError(f"the DLL alone does not settle: {failed}") from None
    if edges.size < 2 * SETTLED_EDGES or settled_at > edges[-2 * SETTLED_EDGES]:
        raise LaneError(f"the DLL alone settles only {(settled_at - first) * 1e9:.1f} ns after its first edge")
    span = np.linspace(edges[-SETTLED_EDGES], edges[-1], 4000)
    figures = {"settle_s": settled_at - first, "offsets": settled,
               "vctl": float(np.mean(np.interp(span, time, waves["v(vctl)"])))}

    # loop nodes at the quiet instant, the rest once the line is empty
    near = (time > quiet - timing.ui / 2) & (time < quiet + timing.ui / 2)
    if max(waves["v(xdll.up)"][near].max(), waves["v(xdll.dn)"][near].max()) > volts / 2:
        raise LaneError("the DLL's pump is not idle three UI after the last reference edge")
    raw = (Path(folder) / "dll_settle.raw").read_text()
    loop = {name: value for name, value in raw_point(raw, quiet).items() if dll_node(name) and loop_node(name)}
    final = raw_point(raw, end)
    line = {name: value for name, value in final.items() if dll_node(name) and not loop_node(name)}
    bench = {name: value for name, value in final.items()
             if "#" not in name and (name in ("ref", "refr") or name.startswith("xref."))}
    taps = [f"xdll.d{k}" for k in range(6)] + [f"p{k}" for k in range(4)]
    if "xdll.xcp.xc.1" not in loop or any(line.get(name, volts) > volts / 10 for name in taps):
        raise LaneError("the DLL-alone run ends without its loop capacitor or with its line not empty")
    return figures, loop, line, bench, cpu_rest + spice.cpu_seconds(log)


def dll_restart(folder, state, bench, delta, settled, volts, timing, name):
    """The DLL alone from the handed STATE with vctl DELTA higher, on the clock lane's first edges.

    Returns, for the first edge after the early one, the spine phases' worst and mean offset errors
    against SETTLED and vctl's mean over the period after its P0, and the CPU time.
    """
    # about where the clock lane's first pulse reaches the DLL; a nanosecond either way moves the
    # landing by about 0.1 mV
    first = timing.word
    second = first + timing.first_period
    stop = second + 3 * timing.period
    handed = dict(state)
    for node in ("vctl", "xdll.xcp.xc.1"):
        handed[node] += delta
    probes = [f"v(p{k})" for k in range(4)] + ["v(vctl)"]
    lines = dll_alone(volts, first, second + timing.period + EDGE, timing) + ic_lines({**bench, **handed})
    lines.append(control(stop, probes, f"{name}.dat"))
    log = spice.run("pirwave lane, the DLL alone from its handed state", "\n".join(lines), folder, name)
    waves = read_wrdata(Path(folder) / f"{name}.dat", probes)
    time = waves["time"]
    if time[-1] < stop * 0.999:
        raise LaneError(f"the DLL's restart stopped at {time[-1]:.3g} s")
    spines = [rising_edges(time, waves[f"v(p{k})"], volts / 2) for k in range(4)]
    try:
        edges, offsets = phase_offsets(spines, second, stop, timing.period)
    except ValueError as failed:
        raise LaneError(f"the DLL's restart: {failed}") from None
    errors = offsets[0] - settled["offsets"]
    span = np.linspace(edges[0], edges[0] + timing.period, 1000)
    return {"error": float(spacing_errors(offsets[:1], settled["offsets"])[0]), "mean_error": float(np.mean(errors)),
            "vctl": float(np.mean(np.interp(span, time, waves["v(vctl)"]))), "delta": delta}, spice.cpu_seconds(log)


def dll_start(folder, vctl, volts, timing):
    """The DLL's start figures and its state for the whole deck, with their CPU time.

    The DLL alone starts near lock (from start_vctl), runs until its phases settle and stops. The
    whole deck gets that state with the detector not armed and vctl raised by what the start's charge
    sharing and the first dn pulse take, found by restarting the DLL alone from it.
    """
    start, _, cpu_start = start_vctl(folder, vctl, volts, timing)
    folder = Path(folder) / "dll_start"
    settled, loop, line, bench, cpu = dll_settle(folder, start, volts, timing)
    cpu += cpu_start
    state = {**line, **loop, **{name: share * volts for name, share in DETECTOR_STATE.items()}}

    # secant on vctl's offset, from the start's own offset and a first slope of 3 ps a mV
    tried = []
    delta = start - settled["vctl"]
    for attempt in range(RESTARTS):
        result, used = dll_restart(folder, state, bench, delta, settled, volts, timing, f"restart_{attempt}")
        cpu += used
        tried.append(result)
        if abs(result["mean_error"]) < 0.5e-12:
            break
        if len(tried) == 1:
            delta += float(np.clip(result["mean_error"] / 3e-9, -0.03, 0.03))
        else:
            before, now = tried[-2], tried[-1]
            slope = (now["mean_error"] - before["mean_error"]) / (now["delta"] - before["delta"])
            if not slope < 0:
                raise LaneError("the DLL's first edges do not follow its start vctl")
            delta = now["delta"] - now["mean_error"] / slope
    best = min(tried, key=lambda result: abs(result["mean_error"]))
    if abs(best["error"]) > SETTLE_TOLERANCE:
        raise LaneError(f"the DLL alone, restarted from its handed state, is {best['error'] * 1e12:+.1f} ps off "
                        f"its settled spacing after the first pulse")
    state["vctl"] += best["delta"]
    state["xdll.xcp.xc.1"] += best["delta"]
    figures = {"vctl_settled_v": settled["vctl"], "vctl_start_v": state["vctl"],
               "vctl_after_first_pulse_v": best["vctl"], "dll_settle_ns": settled["settle_s"] * 1e9,
               "dll_restart_spacing_error_ps": best["error"] * 1e12}
    return (figures, state), cpu


# clock lane

def clock_lane(stop, shift, volts, timing):
    """The clock lane: TX, bumps, shielded route, bumps and rx_clkbuf, with its neighbour pair."""
    words = sent_bits(stop, timing).reshape(-1, 8)
    clock = clock_words(words.shape[0])
    lines = ["\n* clock lane: 1100 from a second TX over its own shielded route, on vck and vrk, its first pulse a UI early"]
    for k in range(8):
        lines.append(f"Vk{k} k{k}s 0 {bit_pwl(clock[:, k], timing.word, CLOCK_TO_Q, volts)}")
        lines.append(f"Rk{k} k{k}s k{k} 100")
        lines.append(f"Xkf{k} kb{k} k{k} vbench 0 sg13g2_buf_2")
    lines.append("Xtxk kb0 kb1 kb2 kb3 kb4 kb5 kb6 kb7 clk200 ph0 ph1 ph2 ph3 ckt ckc vck 0 tx_lane")
    lines.append("Xbkt ckt vck 0 bump_esd")
    lines.append("Xbkc ckc vck 0 bump_esd")
    lines.append("Xrk ckt ckc kat kac rkt rkc rka rkac vrk 0 route_clock")
    lines.append("Xbrkt rkt vck 0 bump_esd")
    lines.append("Xbrkc rkc vck 0 bump_esd")
    lines.append("Xcb rkt rkc ref vcb 0 rx_clkbuf")

    lines.append("\n* clock lane's neighbour pair: a data lane of its own")
    aggressor = prbs9(int(stop / timing.ui) + 16, seed=CLOCK_NEIGHBOUR_SEED)
    lines += neighbour("k", "kat", "kac", aggressor, shift, volts, timing)
    lines.append("Xbkat rka vagg 0 bump_esd")
    lines.append("Xbkac rkac vagg 0 bump_esd")
    return lines


def clock_state(folder, includes, stop, shift, volts, timing):
    """Every node of the clock lane after it has sent idle zeros for IDLE_WORDS words.

    A lane started from 0 V has both clock TX outputs low until the first bit, and the route settles
    from there through a false clock pulse that can pass the DLL's line. So the clock lane first
    sends zeros, its neighbour held at its first level, until T is low and C high along the route
    and rx_clkbuf's output is low, as after idle; whole words keep the bench clocks in step. The
    devices' own internal nodes are left out, since ngspice can't set them.
    """
    lines = list(includes) + supplies(SUPPLIES + UNCOUNTED)
    front = transmit_front(sent_bits(stop, timing).reshape(-1, 8), volts, timing)
    lines += [line for line in front if not line.split()[:1] or not line.split()[0][:2] in ("Vd", "Rd", "Xf")]
    idle = []
    for line in clock_lane(stop, shift, volts, timing):
        fields = line.split()
        if fields and fields[0].startswith("Vk"):
            # the TX inputs send zeros, the neighbour's sources keep their first level
            level = 0.0 if fields[0][2:].isdigit() else _first_level(line)
            line = f"{fields[0]} {fields[1]} 0 {level:.4g}"
        idle.append(line)
    lines += idle
    # the DLL's reference buffer, as the lane's DLL loads rx_clkbuf
    lines.append("Xrest rest ref vdl 0 sg13g2_inv_1")
    settled = IDLE_WORDS * timing.word
    # Only the last 20 ps are kept, so the largest step must be given: ngspice would take a fiftieth of
    # the kept span otherwise.
    lines += [".option klu", ".control", "set num_threads=1", f"tran 20p {settled:.6g} {settled - 20e-12:.6g} 20p",
              "set filetype=ascii", "write clock_rest.raw", "rusage", ".endc"]
    log = spice.run("pirwave lane, the clock lane sending idle zeros before its start", "\n".join(lines), folder,
                    "clock_rest")
    nodes = {name: value for name, value in last_point((Path(folder) / "clock_rest.raw").read_text()).items()
             if "#" not in name and name not in ("rest", *SUPPLIES, *UNCOUNTED) and not name.startswith("xrest.")}
    missing = [name for name in ("ckt", "ckc", "rkt", "rkc", "ref") if name not in nodes]
    if missing or not any(name.startswith("xrk.xseg4.") for name in nodes):
        raise LaneError(f"the idle clock lane has no {', '.join(missing) or 'route nodes'}")
    if not (nodes["ckt"] < volts / 2 < nodes["ckc"] and nodes["rkt"] < volts / 2 < nodes["rkc"]
            and nodes["ref"] < volts / 2):
        raise LaneError("the idle clock lane is not at T low, C high and rx_clkbuf's output low")
    return nodes, spice.cpu_seconds(log)


def _first_level(source_line):
    """The value at 0 s of a PWL source line."""
    found = re.search(r"PWL\(\s*0\s+([-+0-9.eE]+)", source_line)
    if not found:
        raise LaneError(f"no value at 0 s in {source_line[:40]}")
    return float(found.group(1))


def last_point(raw_text):
    """Node voltages at the last point of an ngspice ASCII raw file, by lower-case node name."""
    names, points = raw_points(raw_text)
    return {name: float(points[-1, index]) for index, name in names.items()}


def raw_point(raw_text, at):
    """Node voltages at the point of an ngspice ASCII raw file written at AT seconds."""
    names, points = raw_points(raw_text)
    row = int(np.argmin(np.abs(points[:, 0] - at)))
    if abs(points[row, 0] - at) > 1e-15 + 1e-9 * at:
        raise LaneError(f"the raw file has no point at {at:.4g} s")
    return {name: float(points[row, index]) for index, name in names.items()}


def raw_points(raw_text):
    """Node names by column, and every point (time first) of an ngspice ASCII raw file."""
    names, count = {}, None
    lines = raw_text.splitlines()
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        top = lines.index("Variables:")
        body = lines.index("Values:")
    except (StopIteration, ValueError) as garbled:
        raise LaneError("not an ngspice ASCII raw file") from garbled
    for line in lines[top + 1:body]:
        fields = line.split()
        if len(fields) >= 3 and fields[2] == "voltage":
            found = re.fullmatch(r"v\((.+)\)", fields[1], re.I)
            names[int(fields[0])] = (found.group(1) if found else fields[1]).lower()
    numbers = [float(field) for line in lines[body + 1:] for field in line.split()[-1:] if field]
    if count is None or len(numbers) < count or len(numbers) % count:
        raise LaneError("the raw file ends inside a point")
    if not names:
        raise LaneError("the raw file holds no node voltage")
    return names, np.array(numbers).reshape(-1, count)


# whole lane

def lane_deck(includes, probes, phase, trim, stop, state, shift, volts, output, timing, ripple=False, code=None):
    words = sent_bits(stop, timing).reshape(-1, 8)
    clock = clock_words(words.shape[0])
    # CODE, when given, names the nets of the four selects and five trim bits, which the caller drives
    select, trims = code or code_nets(phase, trim, "vrx")

    lines = list(includes)
    lines.append("* supplies: counted apart; vbench, vagg and vspine are not counted")
    if ripple:
        lines.append(f"* each supply with its own seeded ripple of +-{RIPPLE_MV:g} mV, new every {RIPPLE_STEP_PS:g} ps")
        lines += rippled_supplies(SUPPLIES + UNCOUNTED, volts, stop)
    else:
        lines += supplies(SUPPLIES + UNCOUNTED)
    lines += transmit_front(words, volts, timing)

    lines.append("\n* victim: TX, bumps, route, bumps, RX")
    lines.append("Xtx b0 b1 b2 b3 b4 b5 b6 b7 clk200 ph0 ph1 ph2 ph3 txt txc vtx 0 tx_lane")
    lines.append("Xbtt txt vtx 0 bump_esd")
    lines.append("Xbtc txc vtx 0 bump_esd")
    lines.append("Xrt txt txc agt agc rxt rxc ago agco vrep 0 route")
    lines.append("Xbrt rxt vrx 0 bump_esd")
    lines.append("Xbrc rxc vrx 0 bump_esd")
    lines.append(f"Vrst rsts 0 PWL(0 {volts} 2n {volts} {2e-9 + EDGE:.5g} 0)")
    lines.append("Rrst rsts rstr 100")
    lines.append("Xrst rst rstr vbench 0 sg13g2_buf_1")
    lines.append(f"Xrx rxt rxc p0 p1 p2 p3 vbias {' '.join(select)} {' '.join(trims)} rst "
                 "q0 q1 q2 q3 q4 q5 q6 q7 rclk vrx 0 rx_lane")

    lines.append("\n* victim's neighbour pair: PRBS9 launched with the victim's edges")
    aggressor = prbs9(int(stop / timing.ui) + 16, seed=NEIGHBOUR_SEED)
    lines += neighbour("a", "agt", "agc", aggressor, shift, volts, timing)
    lines.append("Xbat ago vagg 0 bump_esd")
    lines.append("Xbac agco vagg 0 bump_esd")

    lines += clock_lane(stop, shift, volts, timing)

    lines.append("\n* DLL at rest, line empty and detector not armed, start low throughout")
    lines.append("Xdll ref 0 p0 p1 p2 p3 vctl vbias lock vdl 0 dll")
    # The whole lane's operating point does not converge, so the run starts under uic. Every DLL
    # node gets the value the DLL alone left it at, or the line settles from 0 V and sends the
    # detector an edge, and so does every node of the clock lane, whose route otherwise settles
    # through a false clock pulse.
    lines += ic_lines(state)

    # rx_lane meets each phase with one buf_4, so the other lanes load the spines with 15 of them;
    # 540 fF is their outputs' share: 12 fF of wire and 24 fF of eight rx_phsel inputs, 15 times.
    # Each spine also carries its wire across the slice, as in the model's DLL deck.
    for k in range(4):
        lines.append(f"Xspine{k} spine{k} p{k} vspine 0 sg13g2_buf_4 m={SPINE_LANES}")
        lines.append(f"Xwspine{k} spine{k} 0 cparasitic c={36 * SPINE_LANES}f")
        lines.append(f"Xwphase{k} p{k} 0 cparasitic c={SPINE_WIRE_FF}f")
    # the calibration replica buffers each spine as a lane does, with its two selects behind it
    for k in range(4):
        lines.append(f"Xspiner{k} spiner{k} p{k} vspine 0 sg13g2_buf_4")
        lines.append(f"Xwspiner{k} spiner{k} 0 cparasitic c=18f")
    lines.append("Xwbias vbias 0 cparasitic c=100f")

    lets = ["let eye = v(rxt) - v(rxc)"] + [f"let i{name} = -i(v{name})" for name in SUPPLIES]
    lines.append(control(stop, probes, output, lets))
    return "\n".join(lines)


def probe_names(clocks):
    return ["eye"] + [f"v(xrx.{net})" for net in clocks] + [f"v(q{k})" for k in range(8)] \
        + ["v(rclk)", "v(vctl)", "v(lock)"] + [f"v(p{k})" for k in range(4)] + [f"i{name}" for name in SUPPLIES]


def simulate(folder, includes, clocks, phase, trim, stop, state, shift, timing, ripple=False):
    probes = probe_names(clocks)
    volts = spice.vdd()
    body = lane_deck(includes, probes, phase, trim, stop, state, shift, volts, "full.dat", timing, ripple)
    title = f"pirwave lane, full pass, phase {phase} trim {trim}"
    if timing.rate != RATE_GBPS:
        title += f", {timing.rate:g} Gb/s"
    if ripple:
        title += ", supply ripple"
    log = spice.run(title, body, folder, "full")
    waves = read_wrdata(Path(folder) / "full.dat", probes)
    if waves["time"][-1] < stop * 0.999:
        raise LaneError(f"full pass stopped at {waves['time'][-1]:.3g} s")
    names = {"eye": "eye", "v(rclk)": "rclk", "v(vctl)": "vctl", "v(lock)": "lock"}
    for k, net in enumerate(clocks):
        names[f"v(xrx.{net})"] = f"ck{k}"
    for k in range(8):
        names[f"v(q{k})"] = f"q{k}"
    for k in range(4):
        names[f"v(p{k})"] = f"p{k}"
    for name in SUPPLIES:
        names[f"i{name}"] = name
    renamed = {names[key]: value for key, value in waves.items() if key != "time"}
    renamed["time"] = waves["time"]
    return renamed, spice.cpu_seconds(log)


def arrival(waves, sent, first, last, centre, timing):
    """Whole UIs from sending bit n to its eye centre at the SA input, by matching the decided eye."""
    time, diff = waves["time"], waves["eye"]
    index = np.arange(first, last + 1)
    best = None
    for shift in range(0, 64):
        at = (index + shift) * timing.ui + centre
        if at[-1] > time[-1]:
            break
        match = np.mean((np.interp(at, time, diff) > 0) == (sent[index] > 0))
        if best is None or match > best[1]:
            best = (shift, match)
    if best is None or best[1] < 0.9:
        raise LaneError("the SA input does not carry the PRBS sent")
    return best[0]


def plot_eye(waves, start, stop, width, title, paths, timing):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, diff = waves["time"], waves["eye"]
    keep = (time >= start) & (time <= stop)
    t, v = time[keep] - start, diff[keep]
    folded = np.mod(t, 2 * timing.ui)
    breaks = np.nonzero(np.diff(folded) < 0)[0] + 1
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for segment_t, segment_v in zip(np.split(folded, breaks), np.split(v, breaks)):
        axes.plot(segment_t * 1e12, segment_v * 1e3, color="tab:blue", linewidth=0.5, alpha=0.3)
    for level in (-THRESHOLD, THRESHOLD):
        axes.axhline(level * 1e3, color="tab:red", linewidth=0.7, linestyle="--")
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("v(T) - v(C) (mV)")
    axes.set_title(title, fontsize=8)
    axes.text(0.01, 0.02, f"opening at +-50 mV: {width * 1e12:.0f} ps", transform=axes.transAxes, fontsize=7)
    figure.tight_layout()
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path)
    plt.close(figure)


def transistor_lane(folder, phase, trim, vctl, command, timing, ripple=False, progress=None, tables=None):
    """The whole transistor deck on PHASE and TRIM: bits, eye, energy, DLL, and their CPU time.

    With the model's TABLES it also states where each SA samples against the model's place for the
    same code, and each SA's margin on either side of its window.
    """
    progress = progress or Progress(None)
    volts = spice.vdd()
    netlist_text = spice.netlist(folder).read_text()
    includes = block_includes(netlist_text)
    clocks = sense_clocks()

    shift, cpu_launch = progress.step("launch pass", neighbour_shift, folder, includes, volts, timing)
    (dll, state), cpu_start = progress.step("DLL start decks", dll_start, folder, vctl, volts, timing)
    stop = timing.check_start + CHECK_WORDS * timing.word
    rest, cpu_rest = progress.step("clock lane at rest", clock_state, folder, includes, stop, shift, volts, timing)
    state = {**rest, **state}

    full, cpu_full = progress.step(f"whole lane deck on phase {phase} trim {trim}", simulate, folder, includes,
                                   clocks, phase, trim, stop, state, shift, timing, ripple)
    time = full["time"]

    # RTL-like sampling and the bit comparison
    clock_edges = rising_edges(time, full["rclk"], volts / 2)
    clock_edges = clock_edges[(clock_edges > timing.check_start) & (clock_edges < time[-1] - 2 * HOLD)]
    outputs = [full[f"q{k}"] for k in range(8)]
    words, violations = sample_words(time, outputs, clock_edges, volts / 2, SETUP, HOLD)
    received = np.array(rxorder.serial(words.tolist(), phase), dtype=np.int8)
    flags = np.array(rxorder.serial(violations.astype(int).tolist(), phase), dtype=bool)
    sent = sent_bits(stop, timing)

    # received bit j was sent as bit j + offset, sent no later than its word's clock edge
    latest = int(clock_edges[0] / timing.ui)
    offset, errors, checked, wrong = align(received, sent, range(latest - 80, latest + 1), first_valid=8,
                                           violations=flags)
    compared = np.nonzero((np.arange(received.size) + offset >= 8))[0]
    first, last = int(compared[0] + offset), int(compared[-1] + offset)

    # eye over the SA input while the checked bits pass it
    _, centre_full = eye_opening(time, full["eye"], timing.ui, timing.check_start / 2, time[-1], THRESHOLD)
    arrive = arrival(full, sent, first, last, centre_full, timing)
    eye_start = (first + arrive) * timing.ui + centre_full - timing.ui / 2
    eye_stop = min((last + arrive) * timing.ui + centre_full + timing.ui / 2, time[-1])
    width, _ = eye_opening(time, full["eye"], timing.ui, eye_start, eye_stop, THRESHOLD)

    # DLL and SA clocks over the same stretch
    drift = level_drift(time, full["vctl"], eye_start, eye_stop, timing.period)
    window = (time >= eye_start) & (time <= eye_stop)
    span = float(np.ptp(full["vctl"][window]))
    lock_low = time_below(time, full["lock"], volts / 2, eye_start, eye_stop)
    sense = [rising_edges(time, full[f"ck{k}"], volts / 2) for k in range(4)]
    merged = np.concatenate(sense)
    shortest, longest = clock_spacing(merged[(merged > eye_start) & (merged < eye_stop)])
    sense_steps = pair_spacing(sense, eye_start, eye_stop)
    spines = [rising_edges(time, full[f"p{k}"], volts / 2) for k in range(4)]
    spine_steps = pair_spacing(spines, eye_start, eye_stop)
    unsettled = {}
    for name, phases in (("spine", spines), ("sa_clock", sense)):
        edges, offsets = phase_offsets(phases, eye_start, eye_stop, timing.period)
        unsettled[name] = (edges[0], spacing_errors(offsets, settled_offsets(offsets, SETTLED_EDGES))[0])
    lock_rises = time[1:][(full["lock"][1:] > volts / 2) & (full["lock"][:-1] <= volts / 2)]
    placed = sampling_place(time, full["eye"], sense, spines[0], phase, trim, eye_start, eye_stop, timing, tables)

    # energy over whole clk200 cycles inside that stretch
    energy_start = math.ceil(eye_start / timing.word) * timing.word
    cycles = int((eye_stop - energy_start) // timing.word)
    if cycles < 4:
        raise LaneError("too few whole 200 MHz cycles for the energy")
    energy_stop = energy_start + cycles * timing.word
    bits = 8 * cycles
    drawn = {name: energy(time, full[name], volts, energy_start, energy_stop) for name in SUPPLIES}
    share = lane_energy(drawn, bits, SPINE_LANES + 1)

    corner = spice.corner_name()
    variant = ("" if timing.rate == RATE_GBPS else f"_{timing.rate:.1f}".replace(".", "g")) + ("_ripple" if ripple else "")
    plots = [folder / f"eye_{corner}{variant}.png"]
    if corner == "tt" and not spice.under_signoff():
        plots.append(ROOT / "doc" / "plots" / f"eye_tt{variant}.png")
    extracted = spice.extracted_cells(netlist_text)
    views = f"{', '.join(extracted)} extracted, the other blocks schematic" if extracted else "schematic lane"
    title = (f"{command}, {corner} corner\n{views}, all transistor blocks: v(T) - v(C) at the SA input\n"
             f"{checked} bits of PRBS7 at {timing.rate:g} Gb/s, phase {phase} trim {trim}"
             + (", supply ripple" if ripple else ""))
    plot_eye(full, eye_start, eye_stop, width, title, plots, timing)

    (folder / "details.txt").write_text(
        f"sent index - received index: {offset}\n"
        f"eye window: {eye_start:.4e} to {eye_stop:.4e} s\nenergy window: {energy_start:.4e} to {energy_stop:.4e} s\n"
        f"neighbour shift: {shift:.4e} s\nwrong received bits: {' '.join(str(int(j)) for j in wrong)}\n"
        + "".join(f"energy from {name}: {value:.5e} J\n" for name, value in drawn.items())
        + (f"line rate: {timing.rate:g} Gb/s, UI {timing.ui_ps:g} ps\n")
        + "".join(f"{name} spacing error at the first checked edge ({at:.4e} s): {error * 1e12:+.2f} ps\n"
                  for name, (at, error) in unsettled.items())
        + ("".join(f"ripple seed of {name}: {seed}\n" for name, seed in ripple_seeds(SUPPLIES + UNCOUNTED).items())
           if ripple else ""))

    figures = {
        "bits_checked": checked,
        "bit_errors": errors,
        "eye_width_ps": width * 1e12,
        "energy_pj_per_bit": share["total"] * 1e12,
        "energy_tx_pj_per_bit": share["tx"] * 1e12,
        "energy_phase_clocks_pj_per_bit": share["phase_clocks"] * 1e12,
        "energy_repeaters_pj_per_bit": share["repeaters"] * 1e12,
        "energy_rx_pj_per_bit": share["rx"] * 1e12,
        "energy_clock_pj_per_bit": share["clock"] * 1e12,
        "energy_bits": bits,
        "vctl_locked_v": vctl,
        **dll,
        "dll_spacing_error_ps": unsettled["spine"][1] * 1e12,
        "sa_clock_spacing_error_ps": unsettled["sa_clock"][1] * 1e12,
        "vctl_drift_mv": drift * 1e3,
        "vctl_span_mv": span * 1e3,
        "lock_low_ui": lock_low / timing.ui,
        "sa_clock_spacing_min_ps": shortest * 1e12,
        "sa_clock_spacing_max_ps": longest * 1e12,
        "sa_clock_step_01_ps": sense_steps[0][0] * 1e12,
        "sa_clock_step_01_min_ps": sense_steps[0][1] * 1e12,
        "sa_clock_step_01_max_ps": sense_steps[0][2] * 1e12,
        "spine_step_01_ps": spine_steps[0][0] * 1e12,
        "sa_clock_step_12_ps": sense_steps[1][0] * 1e12,
        "sa_clock_step_12_min_ps": sense_steps[1][1] * 1e12,
        "sa_clock_step_12_max_ps": sense_steps[1][2] * 1e12,
        "spine_step_12_ps": spine_steps[1][0] * 1e12,
        "sa_clock_step_23_ps": sense_steps[2][0] * 1e12,
        "sa_clock_step_23_min_ps": sense_steps[2][1] * 1e12,
        "sa_clock_step_23_max_ps": sense_steps[2][2] * 1e12,
        "spine_step_23_ps": spine_steps[2][0] * 1e12,
        "sa_clock_step_30_ps": sense_steps[3][0] * 1e12,
        "sa_clock_step_30_min_ps": sense_steps[3][1] * 1e12,
        "sa_clock_step_30_max_ps": sense_steps[3][2] * 1e12,
        "spine_step_30_ps": spine_steps[3][0] * 1e12,
        "neighbour_shift_ps": shift * 1e12,
        "sim_ui": stop / timing.ui + timing.launch_stop / timing.ui,
    }
    if lock_rises.size:
        figures["lock_rise_ui"] = lock_rises[0] / timing.ui
    figures.update(placed)
    # The DLL's own phases are checked. The SA clocks carry them through paths that move from edge
    # to edge by 2 to 5 ps, so their spacing is stated only.
    at, error = unsettled["spine"]
    if abs(error) > SETTLE_TOLERANCE:
        raise LaneError(f"the DLL's phase spacing at the first checked edge ({at * 1e9:.2f} ns) is "
                        f"{error * 1e12:+.1f} ps off its settled value, beyond {SETTLE_TOLERANCE * 1e12:g} ps "
                        f"(the DLL alone settles in {dll['dll_settle_ns']:.1f} ns)")
    return figures, {"cpu_s_launch": cpu_launch, "cpu_s_dll_start": cpu_start, "cpu_s_clock_rest": cpu_rest,
                     "cpu_s_full": cpu_full}


def sampling_place(time, eye, sense, p0, phase, trim, start, stop, timing, tables):
    """Each SA's clock edge against the data at its input, against the model's for the same code.

    The SA window (setup and hold about the clock edge) is the model's, from the same corner's SA
    deck. P0's rising edges are placed the same way, which parts the clock lane and DLL from the
    phase select and trim. Without TABLES (a hand run on given codes) nothing is stated.
    """
    if tables is None:
        return {}
    from pirwave import model

    ui_ps = timing.ui * 1e12
    found = sa_positions(time, eye, sense, timing.ui, start, stop, tables["sa_setup_ps"] * 1e-12,
                         tables["sa_hold_ps"] * 1e-12, THRESHOLD)
    placed = model.sampling_positions(tables, phase, trim)
    worst, error = position_error([sa["position"] * 1e12 for sa in found], placed, ui_ps)
    figures = {"position_error_ps": error, "position_error_sa": worst,
               "early_margin_ps": min(sa["early"] for sa in found) * 1e12,
               "late_margin_ps": min(sa["late"] for sa in found) * 1e12,
               "clock_wander_ps": max(sa["wander"] for sa in found) * 1e12}
    spine = sa_positions(time, eye, [p0], timing.ui, start, stop, tables["sa_setup_ps"] * 1e-12,
                         tables["sa_hold_ps"] * 1e-12, THRESHOLD)[0]
    there = model.p0_position(tables)
    _, p0_error = position_error([spine["position"] * 1e12], [there], ui_ps)
    figures.update(p0_position_ps=spine["position"] * 1e12, p0_model_position_ps=there, p0_position_error_ps=p0_error,
                   p0_wander_ps=spine["wander"] * 1e12)
    for k, (sa, there) in enumerate(zip(found, placed)):
        figures[f"sa{k}_position_ps"] = sa["position"] * 1e12
        figures[f"sa{k}_model_position_ps"] = there
        figures[f"sa{k}_early_margin_ps"] = sa["early"] * 1e12
        figures[f"sa{k}_late_margin_ps"] = sa["late"] * 1e12
        figures[f"sa{k}_clock_wander_ps"] = sa["wander"] * 1e12
    return figures


# link model and training logic

def model_jobs():
    """ngspice runs at once in the characterisation: MODEL_JOBS, or fewer on a smaller machine."""
    return max(1, min(MODEL_JOBS, len(os.sched_getaffinity(0))))


def model_run(folder, timing, progress=None):
    """Characterise the blocks, run the training logic on the model, and take lane 0's codes."""
    progress = progress or Progress(None)
    try:
        from pirwave import characterise, model
        from tb import runner
    except ImportError as missing:
        raise LaneError(f"the link model or the logic bench is not there ({missing})") from None

    tables = characterise.characterise(folder / "model", jobs=model_jobs(), ui_ps=timing.ui_ps, progress=progress)
    tables_path = folder / "tables.json"
    model.save_tables(tables, tables_path)

    def logic():
        result = runner.train(tables_path, folder / "logic", seed=1)
        return result, float(result.get("cpu_s") or 0.0)

    result, _ = progress.step("logic on the model", logic)
    missing = [name for name in ("train_us", "wake_us", "phase", "trim", "failed_lanes") if result.get(name) is None]
    if missing:
        said = "; ".join(result.get("messages", [])[:2])
        raise LaneError(f"the logic run on the model gave no {', '.join(missing)}" + (f" ({said})" if said else ""))

    figures = {
        "wake_us": float(result["wake_us"]),
        "train_us": float(result["train_us"]),
        "phase_code": int(result["phase"][0]),
        "trim_code": int(result["trim"][0]),
        "eye_model_ps": float(model.eye_width_ps(tables)),
        "lanes_failed": len(result["failed_lanes"]),
        "logic_case_failed": 0 if result["passed"] else 1,
    }
    # N as the logic measured it on the model's replica, absent when training never got that far
    if result.get("steps") is not None:
        figures["steps_measured"] = int(result["steps"])
        figures["measure_cycles"] = int(result["measure_cycles"])
    cpu = {f"cpu_s_model_{name}": float(value) for name, value in tables["cpu_s_parts"].items()}
    cpu["cpu_s_logic"] = float(result["cpu_s"])
    # The stages' own 625 ps point, not the model DLL deck's vctl at lock, which at slow is taken
    # while that loop still settles.
    return figures, cpu, float(tables["stage_vctl_v"]), tables


def codes(text):
    try:
        phase, trim = (int(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError("codes are PHASE,TRIM") from None
    if not (0 <= phase < 4 and 0 <= trim < 32):
        raise argparse.ArgumentTypeError("phase is 0 to 3 and trim 0 to 31")
    return phase, trim


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder for a hand run (signoff gives its own)")
    parser.add_argument("--model-only", action="store_true", help="stop after the model and the logic (bench model)")
    parser.add_argument("--codes", type=codes, help="hand run of the transistor lane on PHASE,TRIM, without the model")
    parser.add_argument("--rate", type=float, default=RATE_GBPS, help="line rate in Gb/s (bench lane_stretch: 2.0)")
    parser.add_argument("--ripple", action="store_true", help="the link budget's seeded ripple on every supply of the lane")
    options = parser.parse_args()
    if options.codes and options.model_only:
        raise LaneError("--codes runs the transistor lane alone, --model-only the model alone")
    if options.ripple and options.model_only:
        raise LaneError("--ripple acts on the transistor lane, which --model-only leaves out")
    timing = Timing(options.rate)

    name = "model" if options.model_only else "lane"
    if timing.rate != RATE_GBPS:
        name += f"_{timing.rate:.1f}".replace(".", "g")
    if options.ripple:
        name += "_ripple"
    if options.folder and not spice.under_signoff():
        folder = Path(options.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = spice.run_folder(name)

    began = time.monotonic()
    progress = Progress(f"{name} {spice.corner_name()}")
    figures, cpu, tables = {}, {}, None
    if options.codes:
        phase, trim = options.codes
        vctl, cpu["cpu_s_stage"] = progress.step("stage search", stage_vctl, folder / "stage_char", timing)
        command = f"benches/lane.py --codes {phase},{trim}"
    else:
        figures, cpu, vctl, tables = model_run(folder, timing, progress)
        phase, trim = figures["phase_code"], figures["trim_code"]
        command = "benches/lane.py"
    if timing.rate != RATE_GBPS:
        command += f" --rate {timing.rate:g}"
    if options.ripple:
        command += " --ripple"
    if spice.under_signoff():
        command = "signoff, bench " + ("lane" if timing.rate == RATE_GBPS else "lane_stretch")

    if not options.model_only:
        lane, lane_cpu = transistor_lane(folder, phase, trim, vctl, command, timing, options.ripple, progress, tables)
        if "eye_model_ps" in figures:
            lane["eye_model_error_pct"] = model_error_pct(figures["eye_model_ps"], lane["eye_width_ps"])
        figures.update(lane)
        cpu.update(lane_cpu)
    figures["phase_code"], figures["trim_code"] = phase, trim

    figures["cpu_s"] = sum(value for name, value in cpu.items() if name != "cpu_s_logic")
    figures.update(cpu)
    progress.say(f"done, {figures['cpu_s']:.0f} CPU-s of ngspice in {time.monotonic() - began:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError, ImportError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        print(f"cpu_s = {spice.spent():.1f}")  # what the runs before the failure spent
        sys.exit(1)
