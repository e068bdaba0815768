"""Block characterisation for the link model: one short ngspice deck per table, at one corner."""

import argparse
import importlib.util
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pirwave import model, spice
from pirwave.prbs import prbs7, prbs9
from pirwave.rxtiming import delays
from pirwave.waves import crossings, read_wrdata

ROOT = spice.ROOT
UI = 625e-12
PERIOD = 4 * UI
WORD = 8 * UI
EDGE = 40e-12
CLOCK_TO_Q = 100e-12
THRESHOLD = 0.05
TRIMS = 32
LANES = 16

# route pattern: the lane bench's PRBS7 start, seven words, the aggressor quiet for the first half
ROUTE_SEED = 0x33
ROUTE_WORDS = 7
ROUTE_SKIP_BITS = 8
AGGRESSOR_FROM_BIT = 32
AGGRESSOR_SEED = 0x1FF
# crosstalk falls to nothing once the aggressor's edge is this far off the victim's (two edge times)
XTALK_WIDTH_PS = 200.0

# clock route: the clock lane's 1100 over its shielded route, its neighbour running PRBS9 as in the
# lane bench; rising edges launched in the first CLOCK_SKIP_WORDS are left out
CLOCK_WORD = (1, 1, 0, 0, 1, 1, 0, 0)
CLOCK_WORDS = 4
CLOCK_SKIP_WORDS = 1
CLOCK_EDGES = 6
CLOCK_NEIGHBOUR_SEED = 0x0A5

# DLL: release after the clock has run a while; no lock within LOCK_LIMIT counts as none
DLL_FIRST_EDGE = 1e-9
DLL_RELEASE = 10e-9
DLL_SEGMENT = 100e-9
STUCK_VOLTS = 2e-3
LOCK_LIMIT = 1e-6
# The lock cell asserts once the line is within 0.82 to 1.2 periods, well before the loop's slow
# tail ends at slow, so the run goes on after lock in chunks of eight periods until the mean vctl
# moves less than DLL_DRIFT between chunks twice in a row, as in the dll bench. The phases are
# taken over the last chunk.
DLL_CHUNK_PERIODS = 8
DLL_CHUNKS = 16
DLL_DRIFT = 0.4e-3
# phases count as valid once every one stays within this of its settled place: half the 4 degree
# design target of the DLL
SETTLE_DEGREES = 2.0
SETTLE_TOLERANCE = SETTLE_DEGREES / 360.0 * PERIOD
# every phase spine runs the width of the slice
SPINE_WIRE_FF = 160
# rx_lane's spine buffer output: its wire, and the inputs of the seven other rx_phsel it drives
PB_WIRE_FF = 12
OTHER_SELECTS = 7

# SA: data edges placed around the second and third clock edges, a period apart
SA_FIRST_CLOCK = 1e-9
# source offsets: the SA decides about 115 ps after the source edge at tt, with room for the corners
SA_OFFSETS_PS = [-200, -60, 0, 30] + list(range(60, 180, 8)) + [240, 320]

# trim: the delays are read on the second clock edge
TRIM_EDGE = 0.5e-9


class CharacteriseError(RuntimeError):
    pass


class Progress:
    """Lines on stderr as the steps of a long run start and end, each written whole; silent without a LABEL."""

    def __init__(self, label):
        self.label = label
        self.lock = threading.Lock()

    def say(self, message):
        if self.label is None:
            return
        with self.lock:
            sys.stderr.write(f"{self.label}: {message}\n")
            sys.stderr.flush()

    def step(self, name, work, *args):
        """WORK(*ARGS), which returns a result and its CPU seconds, between a start line and an end line."""
        self.say(f"{name} started")
        began = time.monotonic()
        try:
            result, cpu = work(*args)
        except Exception:
            self.say(f"{name} stopped after {time.monotonic() - began:.0f} s")
            raise
        self.say(f"{name} done, {cpu:.0f} CPU-s in {time.monotonic() - began:.0f} s")
        return result, cpu


# measurements

def steps_per_ui(trim_ps, ui_ps=model.UI_PS):
    """Whole trim steps in one UI, from the mean step over the 32 codes."""
    trim = np.asarray(trim_ps, dtype=float)
    if trim.shape != (TRIMS,) or not np.all(np.isfinite(trim)):
        raise CharacteriseError("need 32 finite trim delays")
    step = (trim[-1] - trim[0]) / (TRIMS - 1)
    if step <= 0:
        raise CharacteriseError("the trim delay does not rise with the code")
    return int(round(ui_ps / step))


def path_delays(source, arrivals, after):
    """Delay from the first SOURCE edge after AFTER to the next edge of each arrival list, in seconds."""
    source = np.asarray(source, dtype=float)
    later = source[source > after]
    if later.size == 0:
        raise CharacteriseError("no source edge after the settling time")
    start = later[0]
    found = []
    for k, edges in enumerate(arrivals):
        edges = np.asarray(edges, dtype=float)
        next_edges = edges[edges > start]
        if next_edges.size == 0:
            raise CharacteriseError(f"path {k} lost its clock edge")
        found.append(next_edges[0] - start)
    return np.array(found)


def lock_time(time, lock, release, level):
    """Time from RELEASE to the first rise of LOCK past LEVEL after it, or None if it never rises."""
    rises = crossings(time, lock, level, +1)
    rises = rises[rises > release]
    return float(rises[0] - release) if rises.size else None


def stuck(time, vctl, segment=DLL_SEGMENT, volts=STUCK_VOLTS):
    """True when vctl ends a whole SEGMENT where it began it, within VOLTS."""
    time = np.asarray(time, dtype=float)
    if time[-1] - time[0] < segment:
        return False
    return bool(abs(vctl[-1] - np.interp(time[-1] - segment, time, vctl)) < volts)


def settle_time(edges, phases, tolerance=SETTLE_TOLERANCE):
    """Time of the first P0 edge from which every phase stays within TOLERANCE of PHASES.

    EDGES are the rising edges of P0 to P3 over the whole run and PHASES the settled times of P0
    to P3 after P0. Each P0 edge is compared with the next edge of every other phase.
    """
    if len(edges) != 4 or len(phases) != 4:
        raise CharacteriseError("need edges and settled times of four phases")
    p0 = np.asarray(edges[0], dtype=float)
    later = [np.asarray(e, dtype=float) for e in edges[1:]]
    good = []
    for e in p0:
        ok = True
        for k, pk in enumerate(later, start=1):
            after = pk[pk > e]
            if after.size == 0:
                ok = None
                break
            if abs(after[0] - e - phases[k]) > tolerance:
                ok = False
        if ok is None:
            break
        good.append(ok)
    if not good or not good[-1]:
        raise CharacteriseError("the DLL phases are not settled at the end of the run")
    bad = [n for n, ok in enumerate(good) if not ok]
    return float(p0[bad[-1] + 1] if bad else p0[0])


def phase_offsets(edges):
    """Mean time of P1..P3 after P0 (P0 first, so 0) from the rising edges of the four phases."""
    if len(edges) != 4:
        raise CharacteriseError("need edges of four phases")
    p0 = np.asarray(edges[0], dtype=float)
    if p0.size < 2:
        raise CharacteriseError("too few P0 edges")
    out = [0.0]
    for k in range(1, 4):
        pk = np.asarray(edges[k], dtype=float)
        gaps = []
        for e in p0[:-1]:
            after = pk[pk > e]
            if after.size:
                gaps.append(after[0] - e)
        if not gaps:
            raise CharacteriseError(f"no P{k} edge after P0")
        out.append(float(np.mean(gaps)))
    if any(b <= a for a, b in zip(out, out[1:])):
        raise CharacteriseError("the locked phases are out of order: " + ", ".join(f"{x * 1e12:.0f}" for x in out))
    return out


def latest_before(references, edges, least=0.0):
    """Mean delay from the latest REFERENCE edge at least LEAST before each of EDGES."""
    references = np.sort(np.asarray(references, dtype=float))
    found = []
    for e in edges:
        before = references[references <= e - least]
        if before.size:
            found.append(e - before[-1])
    if not found:
        raise CharacteriseError("no reference edge before the measured edges")
    return float(np.mean(found))


def sa_window(offsets, took_new):
    """(setup, hold) of a sampler from data edges at OFFSETS (data edge minus clock edge).

    TOOK_NEW says, per offset, whether the decision took the new bit. Setup is minus the latest
    offset below which every decision took the new bit, hold the earliest offset above which every
    one kept the old bit, so setup + hold is the uncertain span.
    """
    offsets = np.asarray(offsets, dtype=float)
    took_new = np.asarray(took_new, dtype=bool)
    if offsets.shape != took_new.shape or offsets.size < 2:
        raise CharacteriseError("offsets and decisions must be equal vectors")
    order = np.argsort(offsets)
    offsets, took_new = offsets[order], took_new[order]
    if not took_new[0] or took_new[-1]:
        raise CharacteriseError("the data edges do not bracket the sampling point")
    first_old = int(np.argmin(took_new))
    last_new = int(np.nonzero(took_new)[0][-1])
    return float(-offsets[first_old - 1]), float(offsets[last_new + 1])


def worst_window(*windows):
    """The widest (setup, hold) of several, each side on its own."""
    if not windows:
        raise CharacteriseError("no windows")
    return max(w[0] for w in windows), max(w[1] for w in windows)


def bit_index(times, origin, ui=UI):
    """Bit numbers of edge TIMES, from their whole UIs after ORIGIN plus the common launch delay."""
    times = np.asarray(times, dtype=float)
    angle = np.angle(np.mean(np.exp(2j * np.pi * (times - origin) / ui)))
    delay = float(np.mod(angle * ui / (2 * np.pi), ui))
    return np.round((times - origin - delay) / ui).astype(int)


def route_fit(records, ui=UI):
    """Launch, route, rise/fall, ISI and crosstalk figures from edge records.

    Each record is a dict: bit (position 0..7 in its word), launch (TX output crossing minus the
    clk_tx edge, ps), arrival (SA input crossing minus the clk_tx edge, ps), rising, run (bits of
    the previous level), aggressor (+1 same way, -1 the other way, 0 quiet or None while the
    aggressor is held).
    """
    if not records:
        raise CharacteriseError("no edges to fit")
    period = 4 * ui * 1e12
    launch = []
    for k in range(4):
        values = [r["launch"] - period * (r["bit"] // 4) for r in records if r["bit"] % 4 == k]
        if not values:
            raise CharacteriseError(f"no edge launched at bit position {k}")
        launch.append(float(np.mean(values)))

    quiet = [r for r in records if r["aggressor"] is None]
    if not any(r["rising"] for r in quiet) or all(r["rising"] for r in quiet):
        raise CharacteriseError("the quiet part needs rising and falling edges")
    residual = {id(r): r["arrival"] - launch[r["bit"] % 4] - period * (r["bit"] // 4) for r in records}
    route = float(np.mean([residual[id(r)] for r in quiet]))

    # rise/fall from edges after equal runs, so the ISI does not leak into it
    pairs = []
    for run in range(1, 9):
        up = [residual[id(r)] for r in quiet if r["rising"] and min(r["run"], 8) == run]
        down = [residual[id(r)] for r in quiet if not r["rising"] and min(r["run"], 8) == run]
        if up and down:
            pairs.append((np.mean(up) - np.mean(down), len(up) + len(down)))
    if not pairs:
        raise CharacteriseError("no run length with both a rising and a falling edge")
    rise_fall = float(sum(d * n for d, n in pairs) / sum(n for _, n in pairs))

    def clean(r):
        return residual[id(r)] - route - (rise_fall / 2 if r["rising"] else -rise_fall / 2)

    isi = [None] * 8
    for run in range(1, 9):
        values = [clean(r) for r in quiet if min(r["run"], 8) == run]
        if values:
            isi[run - 1] = float(np.mean(values))
    known = [k for k, v in enumerate(isi) if v is not None]
    if not known:
        raise CharacteriseError("no run length seen")
    # an unseen run length takes the nearest shorter one, or the shortest seen
    for k in range(8):
        if isi[k] is None:
            shorter = [j for j in known if j < k]
            isi[k] = isi[shorter[-1]] if shorter else isi[known[0]]

    driven = [r for r in records if r["aggressor"] is not None]
    same = [clean(r) - isi[min(r["run"], 8) - 1] for r in driven if r["aggressor"] == 1]
    other = [clean(r) - isi[min(r["run"], 8) - 1] for r in driven if r["aggressor"] == -1]
    if not same or not other:
        raise CharacteriseError("the aggressor did not switch both ways against the victim's edges")
    return {"tx_launch_ps": launch, "route_ps": route, "rise_fall_ps": rise_fall, "isi_ps": isi,
            "xtalk_same_ps": float(np.mean(same)), "xtalk_opposite_ps": float(np.mean(other))}


def band_time(time, diff, threshold, start, stop, ui=UI):
    """Mean time an edge of DIFF spends inside +-THRESHOLD, over START..STOP."""
    from pirwave.lane_measure import band_intervals

    keep = (time >= start) & (time <= stop)
    intervals = band_intervals(time[keep], diff[keep], threshold)
    if intervals.shape[0] == 0:
        raise CharacteriseError("no edge crosses the band")
    widths = intervals[:, 1] - intervals[:, 0]
    if np.any(widths >= ui):
        raise CharacteriseError("the signal stays inside the band for a UI")
    return float(np.mean(widths))


# sources

def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def bit_points(bits, slot, start, high, edge=EDGE):
    points = [(0.0, high * bits[0])]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            at = start + n * slot
            points += [(at - edge / 2, high * bits[n - 1]), (at + edge / 2, high * bits[n])]
    return points


def clock_points(high, first, stop, invert=False, period=PERIOD):
    low, top = (high, 0.0) if invert else (0.0, high)
    points = [(0.0, low)]
    t = first
    while t < stop:
        points += [(t, low), (t + EDGE, top), (t + period / 2, top), (t + period / 2 + EDGE, low)]
        t += period
    return points


# trim delays

def spine_of(code):
    """Spine of the trim deck that carries the path of CODE: 16 codes a spine, as 16 lanes load a phase."""
    if not 0 <= code < TRIMS:
        raise CharacteriseError(f"no trim code {code}")
    return code // LANES


def trim_deck(vctl, volts, ui=UI):
    period = 4 * ui
    lines = ["Vdd vdd 0 {vdd}", "Vsup vsup 0 {1.01*vdd}", f"Vctl vctl 0 {vctl:.5g}",
             f"Vsrc srcs 0 PULSE(0 {volts} {TRIM_EDGE:.4g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.5g} {period:.5g})",
             "Rsrc srcs srcr 100", "Xsrc tap srcr vdd 0 sg13g2_buf_4", "Xwt tap 0 cparasitic c=3f"]

    # Three spines, each a spine driver of levels/dll.sp with its wire and 16 spine buffers: codes
    # 0 to 15, codes 16 to 31, and the supply-step path, the retime path and 14 more buffers.
    for j in range(3):
        lines += [f"Xdrv{j} sn{j} tap vdd 0 sg13g2_inv_4", f"Xdrf{j} spine{j} sn{j} vdd 0 sg13g2_inv_16",
                  f"Xwsp{j} spine{j} 0 cparasitic c={SPINE_WIRE_FF}f"]
    spare = LANES - 2
    lines += [f"Xpbx pbx spine2 vdd 0 sg13g2_buf_4 m={spare}", f"Xwpx pbx 0 cparasitic c={36 * spare}f"]

    def path(name, code, supply, spine):
        bits = " ".join(supply if code >> i & 1 else "0" for i in range(5))
        return [*bias(name), f"Xpb{name} pb{name} spine{spine} {supply} 0 sg13g2_buf_4", *spine_loads(name, supply),
                f"Xps{name} pb{name} 0 0 0 {supply} 0 0 0 cs{name} {supply} 0 rx_phsel",
                f"Xwcs{name} cs{name} 0 cparasitic c=3f",
                f"Xtr{name} cs{name} ct{name} {bits} vbt{name} {supply} 0 rx_trim",
                f"Xcb{name} ck{name} ct{name} {supply} 0 sg13g2_buf_4",
                # The SA clock: 3 fF of wire and an rx_sa. Its clock pin drives the boost inverter,
                # whose output swings, so a stand-in of gate area alone would miss its Miller charge.
                f"Xwck{name} ck{name} 0 cparasitic c=3f",
                f"Xsa{name} {supply} 0 ck{name} saq{name} sab{name} {supply} 0 rx_sa"]

    def bias(name):
        # Every path has a dll_bias of its own. Trims of other codes switching on one edge pull a
        # shared vbias enough to move the delay by 10 ps at slow, while a lane's other three trims,
        # on the same code one, two and three UI later, move it by up to 3 ps either way. So the
        # trim's own vbias current is drawn again from its vbias at those three delays (a sensing
        # source, lossless lines with rel=10 to keep the time step, and transconductors).
        return [f"Xbias{name} vctl vbias{name} vdd 0 dll_bias", f"Xwv{name} vbias{name} 0 cparasitic c=100f",
                f"Vsn{name} vbias{name} vbt{name} 0", f"Hkick{name} hk{name} 0 Vsn{name} 1k",
                f"Rkick{name} hk{name} ek{name} 50",
                *[f"Tlane{name}_{k} {near} 0 e{k}{name} 0 Z0=50 TD={ui:.5g} rel=10"
                  for k, near in ((1, f"ek{name}"), (2, f"e1{name}"), (3, f"e2{name}"))],
                f"Rend{name} e3{name} 0 50",
                # the line's source resistor halves the sensed 1 kV/A
                *[f"Glane{name}_{k} vbias{name} 0 e{k}{name} 0 2m" for k in (1, 2, 3)]]

    def spine_loads(name, supply):
        # rx_lane's spine buffer drives 12 fF of wire, seven more rx_phsel inputs (their gate
        # pairs), an inv_4 (the P2 flop's clock or its dummy) and an inv_2 (the divider or its dummy)
        return [f"Xwp{name} pb{name} 0 cparasitic c={PB_WIRE_FF}f",
                f"Xgp{name} {supply} pb{name} {supply} {supply} sg13_lv_pmos w=0.8u l=0.13u m={OTHER_SELECTS}",
                f"Xgn{name} {supply} pb{name} {supply} 0 sg13_lv_nmos w=1u l=0.13u m={OTHER_SELECTS}",
                f"Xsq{name} sq{name} pb{name} {supply} 0 sg13g2_inv_4", f"Xwq{name} sq{name} 0 cparasitic c=6f",
                f"Xsd{name} sd{name} pb{name} {supply} 0 sg13g2_inv_2", f"Xwd{name} sd{name} 0 cparasitic c=1f"]

    for code in range(TRIMS):
        lines += path(str(code), code, "vdd", spine_of(code))
    lines += path("s", 16, "vsup", 2)

    # retime clock: phase select, two inverters and the flop's two latches, as in rx_lane
    lines += ["Xpbr pbr spine2 vdd 0 sg13g2_buf_4", *spine_loads("r", "vdd"),
              "Xpr pbr 0 0 0 vdd 0 0 0 cr vdd 0 rx_phsel",
              "Xri crn cr vdd 0 sg13g2_inv_2", "Xrt crt crn vdd 0 sg13g2_inv_2",
              "Xrd crd crt vdd 0 sg13g2_inv_1", "Xwcd crd 0 cparasitic c=1f",
              "Xrm 0 crd crt rm vdd 0 dlatch", "Xrs rm crt crn rr vdd 0 dlatch",
              "Xwcr crn 0 cparasitic c=2f", "Xwct crt 0 cparasitic c=2f"]
    probes = [f"v(spine{k})" for k in range(3)] + [f"v(ck{c})" for c in range(TRIMS)] + ["v(cks)", "v(crn)"]
    # stop once the slowest code has passed the measured edge (after its first pulse has ended),
    # rather than at a fixed time
    measured = TRIM_EDGE + period
    lines += [".option trtol=1", ".control",
              f"stop when time > {measured:.6g}",
              f"tran 20p {measured + period:.6g}",
              "delete all",
              f"stop when v(ck{TRIMS - 1}) < {volts * 0.1:.4g}",
              "resume",
              "delete all",
              f"stop when v(ck{TRIMS - 1}) > {volts * 0.9:.4g}",
              "resume",
              "let n = length(time) - 1",
              "let tend = time[n] + 100p",
              "delete all",
              "stop when time > $&tend",
              "resume",
              f"wrdata trim.dat {' '.join(probes)}", "rusage", ".endc"]
    return "\n".join(lines), probes


def trim_tables(folder, vctl, ui=UI):
    volts = spice.vdd()
    folder = Path(folder)
    body, probes = trim_deck(vctl, volts, ui)
    text = spice.run("model characterisation: 32 trim codes, supply step and retime clock", body, folder, "trim")
    names = [f"spine{k}" for k in range(3)] + [f"ck{c}" for c in range(TRIMS)] + ["cks", "crn"]
    waves = read_wrdata(folder / "trim.dat", names)
    t = waves["time"]
    half = volts / 2
    after = TRIM_EDGE + 2 * ui

    def delay(spine, node, level=half, direction=+1):
        source = crossings(t, waves[f"spine{spine}"], half, +1)
        return path_delays(source, [crossings(t, waves[node], level, direction)], after)[0] * 1e12

    trim = np.array([delay(spine_of(c), f"ck{c}") for c in range(TRIMS)])
    supply = delay(2, "cks", 1.01 * half)
    retime = delay(2, "crn", half, -1)
    sensitivity = (trim[16] - supply) / (0.01 * volts * 1e3)
    return {"trim_ps": [float(x) for x in trim], "trim_steps_per_ui": steps_per_ui(trim, ui * 1e12),
            "trim_supply_ps_per_mv": max(0.0, float(sensitivity)), "retime_clock_ps": float(retime)}, \
        spice.cpu_seconds(text)


# DLL lock and phases

def dll_deck(volts, stop, ui=UI):
    half = volts / 2
    period = 4 * ui
    start_points = [(0.0, volts), (DLL_RELEASE, volts), (DLL_RELEASE + EDGE, 0.0)]
    lines = [f".include {ROOT / 'levels' / 'dll.sp'}", "Vdd vdd 0 {vdd}", "Vspine vspine 0 {vdd}",
             f"Vt st 0 {pwl(clock_points(volts, DLL_FIRST_EDGE, stop, period=period))}",
             f"Vc sc 0 {pwl(clock_points(volts, DLL_FIRST_EDGE, stop, invert=True, period=period))}",
             "Rt st bt 100", "Rc sc bc 100",
             "Xbt1 ct bt vdd 0 sg13g2_buf_2", "Xbc1 cc bc vdd 0 sg13g2_buf_2",
             "Xbt2 ckt ct vdd 0 sg13g2_buf_8", "Xbc2 ckc cc vdd 0 sg13g2_buf_8",
             "Xpt ckt vdd 0 bump_esd", "Xpc ckc vdd 0 bump_esd",
             "Xcb ckt ckc ref vdd 0 rx_clkbuf",
             f"Vs ss 0 {pwl(start_points)}", "Rs ss bs 100", "Xsb start bs vdd 0 sg13g2_buf_2",
             "Xdll ref start p0 p1 p2 p3 vctl vbias lock vdd 0 dll",
             "Xwl lock 0 cparasitic c=5f"]
    # every phase meets the spine wire and the 16 lanes' spine buffers, each buffer with its 12 fF of
    # wire and eight rx_phsel inputs. vbias meets the starver gates of 64 trims (two 3.2 x 0.5 um
    # devices each) as wire load, because the replica bias keeps their kick off vctl.
    for k in range(4):
        lines += [f"Xwp{k} p{k} 0 cparasitic c={SPINE_WIRE_FF}f",
                  f"Xsp{k} sp{k} p{k} vspine 0 sg13g2_buf_4 m={LANES}",
                  f"Xws{k} sp{k} 0 cparasitic c={36 * LANES}f"]
    lines.append("Xwv vbias 0 cparasitic c=2p")
    probes = ["v(xdll.refb)", "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(lock)", "v(vctl)"]
    # Run in segments until lock. The lock cell asserts within 16 periods of the phases spanning
    # one period, so a loop whose vctl has not moved over a whole segment without lock never locks,
    # and the run stops there rather than at the limit.
    lines += [".option klu", ".control",
              "save v(xdll.refb) v(p0) v(p1) v(p2) v(p3) v(lock) v(vctl)",
              f"stop when v(lock) > {half:.4g}",
              f"stop when time > {DLL_RELEASE + DLL_SEGMENT:.6g}",
              f"tran 20p {stop:.6g}",
              "let n = length(time) - 1",
              "let tlast = time[n]",
              "let vlast = v(vctl)[n]",
              f"while (v(lock)[n] < {half:.4g}) and (tlast < {stop * 0.999:.6g})",
              "  delete all",
              f"  stop when v(lock) > {half:.4g}",
              f"  let tnext = tlast + {DLL_SEGMENT:.6g}",
              "  stop when time > $&tnext",
              "  resume",
              "  let n = length(time) - 1",
              "  let tlast = time[n]",
              f"  if mag(v(vctl)[n] - vlast) < {STUCK_VOLTS:.4g}",
              "    break",
              "  end",
              "  let vlast = v(vctl)[n]",
              "end",
              f"if v(lock)[n] > {half:.4g}",
              "  let t0 = tlast",
              f"  let t1 = tlast + {DLL_CHUNK_PERIODS * period:.6g}",
              "  let vprev = 10",
              "  let dprev = 10",
              "  let chunks = 0",
              f"  while chunks < {DLL_CHUNKS}",
              "    delete all",
              "    stop when time > $&t1",
              "    resume",
              "    meas tran vavg avg v(vctl) from=$&t0 to=$&t1",
              "    let drift = vavg - vprev",
              "    let chunks = chunks + 1",
              f"    if abs(drift) < {DLL_DRIFT:.4g}",
              f"      if abs(dprev) < {DLL_DRIFT:.4g}",
              "        break",
              "      end",
              "    end",
              "    let dprev = drift",
              "    let vprev = vavg",
              "    let t0 = t1",
              f"    let t1 = t1 + {DLL_CHUNK_PERIODS * period:.6g}",
              "  end",
              "end",
              f"wrdata dll.dat {' '.join(probes)}",
              "rusage", ".endc"]
    return "\n".join(lines), probes


def dll_tables(folder, ui=UI):
    volts = spice.vdd()
    stop = DLL_RELEASE + LOCK_LIMIT
    period = 4 * ui
    chunk = DLL_CHUNK_PERIODS * period
    body, probes = dll_deck(volts, stop, ui)
    text = spice.run("model characterisation: DLL lock from start and locked phases", body, folder, "dll")
    names = ["refb", "p0", "p1", "p2", "p3", "lock", "vctl"]
    waves = read_wrdata(Path(folder) / "dll.dat", names)
    t = waves["time"]
    half = volts / 2
    found = lock_time(t, waves["lock"], DLL_RELEASE + EDGE / 2, half)
    cpu = spice.cpu_seconds(text)
    window = t[-1] - 4 * period
    # P0 is taken from the reference buffer's first inverter. The clock route deck gives the delay up
    # to there on the edge that the route delivers, which the kit buffers here do not copy: their
    # edge at the bumps is more than twice as slow as the last repeater's.
    references = crossings(t, waves["refb"], half, -1)
    if found is None:
        # no lock: P0 still follows the reference through the line, if its edges survive
        if t[-1] < stop * 0.999 and not stuck(t, waves["vctl"]):
            raise CharacteriseError(f"the DLL run stopped at {t[-1]:.4g} s without lock")
        p0 = crossings(t, waves["p0"], half, +1)
        p0 = p0[p0 > window]
        return {"dll_lock_ns": None, "dll_settle_ns": None, "dll_phase_ps": None,
                "dll_ref_p0_ps": latest_before(references, p0) * 1e12 if p0.size else None,
                "dll_vctl_v": float(waves["vctl"][-1])}, cpu
    # the deck stops early only when vctl has settled
    if t[-1] > DLL_RELEASE + found + (DLL_CHUNKS - 0.5) * chunk or t[-1] > stop * 0.999:
        raise CharacteriseError(f"the DLL phases did not settle within {DLL_CHUNKS} chunks of lock")
    window = t[-1] - chunk
    every = [crossings(t, waves[f"p{k}"], half, +1) for k in range(4)]
    edges = [e[e > window] for e in every]
    phases = phase_offsets(edges)
    settled = settle_time([e[e > DLL_RELEASE] for e in every], phases, SETTLE_DEGREES / 360.0 * period)
    p0 = edges[0][:-1]
    return {"dll_lock_ns": found * 1e9, "dll_settle_ns": max(found, settled - DLL_RELEASE) * 1e9,
            "dll_phase_ps": [x * 1e12 for x in phases],
            "dll_ref_p0_ps": latest_before(references, p0) * 1e12,
            "dll_vctl_v": float(np.mean(waves["vctl"][t > window]))}, cpu


# route

def route_pattern():
    victim = prbs7(8 * ROUTE_WORDS, seed=ROUTE_SEED)
    aggressor = prbs9(8 * ROUTE_WORDS, seed=AGGRESSOR_SEED)
    aggressor[:AGGRESSOR_FROM_BIT] = aggressor[AGGRESSOR_FROM_BIT]
    return victim, aggressor


def bench_clocks(volts, ui=UI):
    """Bench phases and clk200 through 100 ohm into kit buffers on vbench, as in the lane bench."""
    period, word = 4 * ui, 8 * ui
    lines = []
    for k in range(4):
        lines += [f"Vph{k} ph{k}s 0 PULSE(0 {volts} {k * ui:.5g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.5g} {period:.5g})",
                  f"Rph{k} ph{k}s ph{k}r 100", f"Xph{k} ph{k} ph{k}r vbench 0 sg13g2_buf_8"]
    lines += [f"Vclk clks 0 PULSE(0 {volts} 0 {EDGE:.3g} {EDGE:.3g} {word / 2 - EDGE:.5g} {word:.5g})",
              "Rclk clks clkr 100", "Xclk clk200 clkr vbench 0 sg13g2_buf_8"]
    return lines


def route_deck(volts, ui=UI):
    period, word = 4 * ui, 8 * ui
    victim, aggressor = route_pattern()
    words = victim.reshape(-1, 8)
    stop = ROUTE_WORDS * word + period + 2 * ui
    lines = [f".include {ROOT / 'levels' / 'tx_lane.sp'}", f".include {ROOT / 'levels' / 'route.sp'}",
             "Vtx vtx 0 {vdd}", "Vrep vrep 0 {vdd}", "Vbench vbench 0 {vdd}", "Vagg vagg 0 {vdd}"]

    lines += bench_clocks(volts, ui)
    for k in range(8):
        lines += [f"Vd{k} d{k}s 0 {pwl(bit_points(words[:, k], word, CLOCK_TO_Q, volts))}",
                  f"Rd{k} d{k}s d{k} 100", f"Xf{k} b{k} d{k} vbench 0 sg13g2_buf_2"]

    # victim: TX lane, bumps, route, bumps and four SA inputs on each line
    lines += ["Xtx b0 b1 b2 b3 b4 b5 b6 b7 clk200 ph0 ph1 ph2 ph3 txt txc vtx 0 tx_lane",
              "Xbtt txt vtx 0 bump_esd", "Xbtc txc vtx 0 bump_esd",
              "Xrt txt txc agt agc rxt rxc ago agco vrep 0 route",
              "Xbrt rxt vrep 0 bump_esd", "Xbrc rxc vrep 0 bump_esd",
              "Xst rxt 0 cparasitic c=60f", "Xsc rxc 0 cparasitic c=60f"]

    # aggressor pair from its own TX lane on the same phases, so its edges line up as a neighbour's do
    aggressor_words = aggressor.reshape(-1, 8)
    for k in range(8):
        lines += [f"Vg{k} g{k}s 0 {pwl(bit_points(aggressor_words[:, k], word, CLOCK_TO_Q, volts))}",
                  f"Rg{k} g{k}s g{k} 100", f"Xg{k} a{k} g{k} vbench 0 sg13g2_buf_2"]
    lines += ["Xtxa a0 a1 a2 a3 a4 a5 a6 a7 clk200 ph0 ph1 ph2 ph3 agt agc vagg 0 tx_lane",
              "Xbat agt vagg 0 bump_esd", "Xbac agc vagg 0 bump_esd",
              "Xbao ago vagg 0 bump_esd", "Xbaco agco vagg 0 bump_esd",
              "Xsa ago 0 cparasitic c=60f", "Xsac agco 0 cparasitic c=60f"]
    lines += [".option klu", ".control", f"tran 20p {stop:.6g}", "let launch = v(txt) - v(txc)",
              "let eye = v(rxt) - v(rxc)", "let aggressor = v(agt) - v(agc)",
              "wrdata route.dat launch eye aggressor", "rusage", ".endc"]
    return "\n".join(lines), stop


def route_records(waves, victim, ui=UI):
    """Edge records for route_fit from the TX output, SA input and aggressor waveforms."""
    t = waves["time"]
    clock_edge = EDGE / 2
    launch = crossings(t, waves["launch"], 0.0)
    launch_rise = crossings(t, waves["launch"], 0.0, +1)
    arrive_rise = crossings(t, waves["eye"], 0.0, +1)
    arrive_fall = crossings(t, waves["eye"], 0.0, -1)
    aggressor_edges = crossings(t, waves["aggressor"], 0.0)
    aggressor_rise = crossings(t, waves["aggressor"], 0.0, +1)
    if launch.size < 16:
        raise CharacteriseError(f"only {launch.size} edges launched")

    word = 8 * ui
    index = bit_index(launch, clock_edge + 4 * ui, ui)
    records = []
    for n, at in zip(index, launch):
        if n < ROUTE_SKIP_BITS:
            continue
        up = bool(np.isin(at, launch_rise))
        if n >= victim.size or victim[n] == victim[n - 1]:
            raise CharacteriseError(f"the TX output has an edge at {at:.4g} s that the pattern has not")
        if up != bool(victim[n]):
            raise CharacteriseError("the TX output is inverted against the bits sent")
        # its own arrival is the first one the same way after the launch, since the route is shorter than 2 UI
        same_way = arrive_rise if up else arrive_fall
        later = same_way[same_way > at]
        if later.size == 0:
            raise CharacteriseError(f"the edge launched at {at:.4g} s never reaches the SA input")
        there = later[0]
        if there - at > 2 * ui:
            raise CharacteriseError(f"the edge launched at {at:.4g} s took {there - at:.3g} s")
        run = 1
        while n - 1 - run >= 0 and victim[n - 1 - run] == victim[n - 1]:
            run += 1
        relation = None
        if n >= AGGRESSOR_FROM_BIT + 1:
            near = aggressor_edges[np.abs(aggressor_edges - at) < ui / 2]
            if near.size > 1:
                raise CharacteriseError("two aggressor edges on one victim edge")
            if near.size == 0:
                relation = 0
            else:
                relation = 1 if bool(np.isin(near[0], aggressor_rise)) == up else -1
        word_start = (n // 8) * word + clock_edge
        records.append({"bit": int(n % 8), "launch": (at - word_start) * 1e12, "arrival": (there - word_start) * 1e12,
                        "rising": up, "run": run, "aggressor": relation})
    expected = int(np.count_nonzero(np.diff(victim[ROUTE_SKIP_BITS - 1:])))
    if len(records) != expected:
        raise CharacteriseError(f"{len(records)} edges measured where the pattern has {expected}")
    return records


def aggressor_offset(waves, ui=UI):
    """Mean time of the aggressor's TX edges after the victim's nearest, in ps, over the driven part."""
    t = waves["time"]
    launch = crossings(t, waves["launch"], 0.0)
    mine = crossings(t, waves["aggressor"], 0.0)
    if launch.size == 0 or mine.size == 0:
        raise CharacteriseError("no aggressor or victim edge")
    offsets = []
    for a in mine:
        nearest = launch[np.argmin(np.abs(launch - a))]
        if abs(a - nearest) < ui / 2:
            offsets.append(a - nearest)
    if not offsets:
        raise CharacteriseError("the aggressor never switches near a victim edge")
    return float(np.mean(offsets)) * 1e12


def route_tables(folder, ui=UI):
    volts = spice.vdd()
    body, stop = route_deck(volts, ui)
    text = spice.run("model characterisation: TX lane, bumps and four segments with an aggressor", body, folder, "route")
    waves = read_wrdata(Path(folder) / "route.dat", ["launch", "eye", "aggressor"])
    if waves["time"][-1] < stop * 0.999:
        raise CharacteriseError("the route run stopped early")
    victim, _ = route_pattern()
    records = route_records(waves, victim, ui)
    figures = route_fit(records, ui)

    # the slice's neighbours launch from the same TX lane, so their edges are aligned; the pushes
    # measured at this bench's offset are referred back to an aligned aggressor
    offset = aggressor_offset(waves, ui)
    weight = 1.0 - abs(offset) / XTALK_WIDTH_PS
    if weight < 0.5:
        raise CharacteriseError(f"the aggressor is {offset:.0f} ps off the victim's edges")
    figures["xtalk_same_ps"] /= weight
    figures["xtalk_opposite_ps"] /= weight
    figures.update(xtalk_width_ps=XTALK_WIDTH_PS, xtalk_offset_ps=0.0, xtalk_bench_offset_ps=offset)
    start = ROUTE_SKIP_BITS * ui + 4 * ui
    figures["edge_band_ps"] = band_time(waves["time"], waves["eye"], THRESHOLD, start, waves["time"][-1], ui) * 1e12
    return figures, spice.cpu_seconds(text)


# clock route

def clock_route_deck(volts, ui=UI, level="route_clock"):
    """The clock lane from its TX to rx_clkbuf and the DLL's reference input, its neighbour pair driven."""
    word = 8 * ui
    stop = CLOCK_WORDS * word + 4 * ui
    neighbour = prbs9(8 * CLOCK_WORDS, seed=CLOCK_NEIGHBOUR_SEED).reshape(-1, 8)
    lines = [f".include {ROOT / 'levels' / 'tx_lane.sp'}", f".include {ROOT / 'levels' / f'{level}.sp'}",
             "Vtx vtx 0 {vdd}", "Vrep vrep 0 {vdd}", "Vbench vbench 0 {vdd}", "Vagg vagg 0 {vdd}"]
    lines += bench_clocks(volts, ui)

    # 1100 in every word holds the TX inputs still
    for k, bit in enumerate(CLOCK_WORD):
        lines += [f"Vk{k} k{k}s 0 {volts * bit:.4g}", f"Rk{k} k{k}s k{k} 100", f"Xkf{k} kb{k} k{k} vbench 0 sg13g2_buf_2"]
    lines += ["Xtx kb0 kb1 kb2 kb3 kb4 kb5 kb6 kb7 clk200 ph0 ph1 ph2 ph3 ckt ckc vtx 0 tx_lane",
              "Xbtt ckt vtx 0 bump_esd", "Xbtc ckc vtx 0 bump_esd",
              f"Xrk ckt ckc agt agc rkt rkc ago agco vrep 0 {level}",
              "Xbrt rkt vrep 0 bump_esd", "Xbrc rkc vrep 0 bump_esd",
              "Xcb rkt rkc ref vrep 0 rx_clkbuf",
              # the DLL's reference buffer and first stage, as the lane's DLL loads rx_clkbuf; only the
              # stage's input matters here, so its vctl sits at the rail
              "Xrb1 refb ref vrep 0 sg13g2_inv_1", "Xrb2 rin refb vrep 0 sg13g2_inv_4",
              "Xrs0 rin d0 vrep vrep 0 dll_stage", "Xwd0 d0 0 cparasitic c=3f"]

    # the neighbour pair from its own TX lane on the same phases, so its edges line up with the clock's
    for k in range(8):
        lines += [f"Vg{k} g{k}s 0 {pwl(bit_points(neighbour[:, k], word, CLOCK_TO_Q, volts))}",
                  f"Rg{k} g{k}s g{k} 100", f"Xg{k} a{k} g{k} vbench 0 sg13g2_buf_2"]
    lines += ["Xtxa a0 a1 a2 a3 a4 a5 a6 a7 clk200 ph0 ph1 ph2 ph3 agt agc vagg 0 tx_lane",
              "Xbat agt vagg 0 bump_esd", "Xbac agc vagg 0 bump_esd",
              "Xbao ago vagg 0 bump_esd", "Xbaco agco vagg 0 bump_esd"]
    lines += [".option klu", ".control", f"tran 20p {stop:.6g}", "let launch = v(ckt) - v(ckc)",
              "let arrival = v(rkt) - v(rkc)", "wrdata clock_route.dat launch arrival v(refb)", "rusage", ".endc"]
    return "\n".join(lines), stop


def clock_route_fit(launch, arrival, ref, after, before, ui=UI):
    """Launch, route and buffer delays of the clock lane's rising edges, in ps.

    LAUNCH and ARRIVAL are the rising edges at the TX bumps and at the RX bumps, REF the matching
    edges past rx_clkbuf and the DLL's first reference inverter, in seconds; the edges launched
    between AFTER and BEFORE are used. Each launch pairs with the next arrival within 2 UI and that
    with the next REF edge within a UI. The launch is the time after a clk_tx edge (half an edge
    time after each word start) or the period after it.
    """
    launch, arrival, ref = (np.sort(np.asarray(x, dtype=float)) for x in (launch, arrival, ref))
    period = 4 * ui
    records = []
    for at in launch[(launch > after) & (launch < before)]:
        there = arrival[(arrival > at) & (arrival < at + 2 * ui)]
        if there.size == 0:
            raise CharacteriseError(f"the clock edge launched at {at:.4g} s never reaches the RX bumps")
        out = ref[(ref > there[0]) & (ref < there[0] + ui)]
        if out.size == 0:
            raise CharacteriseError(f"rx_clkbuf missed the clock edge arriving at {there[0]:.4g} s")
        records.append((at, there[0], out[0]))
    if len(records) < CLOCK_EDGES:
        raise CharacteriseError(f"only {len(records)} clock edges crossed the route")
    records = np.array(records)
    # The launch is folded into the second period after a clk_tx edge, where the TX puts bit 0, so
    # it reads like tx_launch_ps[0].
    launch_ps = (np.mod(records[:, 0] - EDGE / 2, period) + period) * 1e12
    if np.ptp(launch_ps) > ui * 1e12:
        raise CharacteriseError("the clock edges do not rise once a period")
    route = (records[:, 1] - records[:, 0]) * 1e12
    buffer = (records[:, 2] - records[:, 1]) * 1e12
    return {"clock_launch_ps": float(np.mean(launch_ps)), "clock_route_ps": float(np.mean(route)),
            "clock_route_wander_ps": float(np.ptp(route)), "clock_buffer_ps": float(np.mean(buffer))}


def clock_route_tables(folder, ui=UI):
    volts = spice.vdd()
    body, stop = clock_route_deck(volts, ui)
    text = spice.run("model characterisation: clock TX, bumps, shielded route and rx_clkbuf with a neighbour",
                     body, folder, "clock_route")
    waves = read_wrdata(Path(folder) / "clock_route.dat", ["launch", "arrival", "refb"])
    t = waves["time"]
    if t[-1] < stop * 0.999:
        raise CharacteriseError("the clock route run stopped early")
    figures = clock_route_fit(crossings(t, waves["launch"], 0.0, +1), crossings(t, waves["arrival"], 0.0, +1),
                              crossings(t, waves["refb"], volts / 2, -1), CLOCK_SKIP_WORDS * 8 * ui, stop - 3 * ui, ui)
    return figures, spice.cpu_seconds(text)


# sense amplifier

def sa_clock(ui=UI):
    return tuple(SA_FIRST_CLOCK + k * 4 * ui for k in range(3))


def sa_deck(volts, ui=UI):
    clocks = sa_clock(ui)
    stop = clocks[-1] + 1e-9
    lines = ["Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}",
             f"Vck cks 0 {pwl(clock_points(volts, clocks[0], stop, period=4 * ui))}",
             "Rck cks ckr 100", "Xck ckm ckr vbench 0 sg13g2_buf_8"]
    for i, offset in enumerate(SA_OFFSETS_PS):
        rise = clocks[1] + offset * 1e-12
        fall = clocks[2] + offset * 1e-12
        high = [(0.0, 0.0), (rise - EDGE / 2, 0.0), (rise + EDGE / 2, volts), (fall - EDGE / 2, volts),
                (fall + EDGE / 2, 0.0)]
        low = [(t, volts - v) for t, v in high]
        for name, points in (("t", high), ("c", low)):
            # the last repeater's drive into the bump, and three more SA inputs
            lines += [f"V{name}{i} {name}s{i} 0 {pwl(points)}", f"R{name}{i} {name}s{i} {name}a{i} 100",
                      f"X{name}a{i} {name}b{i} {name}a{i} vbench 0 sg13g2_inv_2",
                      f"X{name}b{i} {name}{i} {name}b{i} vbench 0 sg13g2_inv_16",
                      f"X{name}p{i} {name}{i} vbench 0 bump_esd",
                      f"X{name}w{i} {name}{i} 0 cparasitic c=45f"]
        lines += [f"Xkb{i} ck{i} ckm vdd 0 sg13g2_buf_4", f"Xwk{i} ck{i} 0 cparasitic c=3f",
                  f"Xsa{i} t{i} c{i} ck{i} q{i} qb{i} vdd 0 rx_sa", f"Xwq{i} q{i} 0 cparasitic c=3f"]
        if i == 0:
            # the retime master, held transparent, and its slave as in rx_lane
            lines += ["Xrm q0 vdd 0 m0 vdd 0 dlatch", "Xrs m0 0 vdd r0 vdd 0 dlatch",
                      "Xwm m0 0 cparasitic c=2f"]
        else:
            lines.append(f"Xwd{i} q{i} 0 cparasitic c=5f")
    lets = [f"let d{i} = v(t{i}) - v(c{i})" for i in range(len(SA_OFFSETS_PS))]
    probes = [f"d{i}" for i in range(len(SA_OFFSETS_PS))] + [f"v(ck{i})" for i in range(len(SA_OFFSETS_PS))] \
        + [f"v(q{i})" for i in range(len(SA_OFFSETS_PS))] + ["v(m0)"]
    lines += [".control", f"tran 10p {stop:.6g}", *lets, f"wrdata sa.dat {' '.join(probes)}", "rusage", ".endc"]
    return "\n".join(lines), stop


def sa_tables(folder, ui=UI):
    volts = spice.vdd()
    clocks, period = sa_clock(ui), 4 * ui
    body, stop = sa_deck(volts, ui)
    text = spice.run("model characterisation: SA setup, hold and clock-to-q", body, folder, "sa")
    count = len(SA_OFFSETS_PS)
    names = [f"d{i}" for i in range(count)] + [f"ck{i}" for i in range(count)] + [f"q{i}" for i in range(count)] + ["m0"]
    waves = read_wrdata(Path(folder) / "sa.dat", names)
    t = waves["time"]
    half = volts / 2
    windows = []
    for edge, new in ((1, 1), (2, 0)):
        offsets, took = [], []
        for i in range(count):
            clock = crossings(t, waves[f"ck{i}"], half, +1)
            clock = clock[np.abs(clock - clocks[edge]) < period / 4]
            data = crossings(t, waves[f"d{i}"], 0.0)
            data = data[np.abs(data - clocks[edge]) < period / 4]
            if clock.size != 1 or data.size != 1:
                raise CharacteriseError(f"SA {i}: no single clock and data edge near clock edge {edge}")
            offsets.append((data[0] - clock[0]) * 1e12)
            took.append((np.interp(clock[0] + 0.6e-9, t, waves[f"q{i}"]) > half) == bool(new))
        windows.append(sa_window(offsets, took))
    setup, hold = worst_window(*windows)

    # clock-to-q and the retime latch's d-to-q, on the earliest data edge, both ways
    clock = crossings(t, waves["ck0"], half, +1)
    out = crossings(t, waves["q0"], half)
    latch = crossings(t, waves["m0"], half)
    clock = clock[clock > clocks[1] - period / 4]
    clock_to_q = delays(clock, out[out > clock[0]])
    through = delays(out[out > clock[0]], latch[latch > out[out > clock[0]][0]])
    if clock_to_q.size < 2 or through.size < 2:
        raise CharacteriseError("the SA or its retime latch did not switch both ways")
    return {"sa_setup_ps": setup, "sa_hold_ps": hold, "sa_clk_to_q_ps": float(clock_to_q.max() * 1e12),
            "retime_setup_ps": float(through.max() * 1e12)}, spice.cpu_seconds(text)


# stage vctl

def stage_vctl(folder, ui=UI):
    """vctl at which one DLL stage gives one UI, and the CPU seconds of its decks."""
    path = ROOT / "benches" / "stage_char.py"
    spec = importlib.util.spec_from_file_location("stage_char", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    vctl, _ = module.characterise(folder, target=ui)
    cpu = sum(spice.cpu_seconds(Path(folder, f"{name}.log").read_text()) for name in ("coarse", "fine"))
    return float(vctl), cpu


# all of it

def characterise(folder, jobs=1, trim_offsets_ps=(0.0, 0.0, 0.0, 0.0), generated_by=None, ui_ps=model.UI_PS,
                 progress=None):
    """Tables for the link model at the current corner and a UI of UI_PS, from this run's own block simulations.

    Runs the stage, trim, DLL, route, clock route and SA decks in FOLDER (at most JOBS ngspice at once) with their
    clocks and patterns at that UI, and returns checked Tables, with the CPU seconds in 'cpu_s' and
    each deck's in 'cpu_s_parts'. PROGRESS, a Progress, hears as each deck starts and ends.
    """
    model.check_ui(ui_ps)
    ui = ui_ps * 1e-12
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_name()
    progress = progress or Progress(None)

    def stage_and_trim():
        vctl, cpu_stage = progress.step("stage search", stage_vctl, folder / "stage", ui)
        figures, cpu_trim = progress.step("trim deck", trim_tables, folder / "trim", vctl, ui)
        figures["stage_vctl_v"] = vctl
        return figures, {"stage": cpu_stage, "trim": cpu_trim}

    def one(function, name, title):
        def run():
            figures, cpu = progress.step(title, function, folder / name, ui)
            return figures, {name: cpu}
        return run

    # one thread each; the tables keep this order whatever finishes first
    tasks = [one(dll_tables, "dll", "DLL deck"), stage_and_trim, one(route_tables, "route", "route deck"),
             one(clock_route_tables, "clock_route", "clock route deck"), one(sa_tables, "sa", "SA deck")]
    workers = max(1, min(int(jobs), len(tasks)))
    began = time.monotonic()
    progress.say(f"characterisation started, {workers} ngspice at once")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(task) for task in tasks]
        try:
            results = [f.result() for f in futures]
        except Exception:
            for f in futures:
                f.cancel()
            raise

    raw = {"generated_by": generated_by or f"pirwave.characterise.characterise at corner {corner}",
           "corner": corner, "ui_ps": float(ui_ps), "trim_offset_ps": [float(x) for x in trim_offsets_ps],
           "source": "schematic"}
    parts = {}
    for figures, cpu in results:
        raw.update(figures)
        parts.update(cpu)
    # P0 after the clock's crossing at the RX bumps: rx_clkbuf on the routed edge, then the DLL
    raw["dll_p0_ps"] = None if raw["dll_ref_p0_ps"] is None else raw["clock_buffer_ps"] + raw["dll_ref_p0_ps"]
    raw["cpu_s_parts"] = {k: round(v, 1) for k, v in parts.items()}
    raw["cpu_s"] = round(sum(parts.values()), 1)
    progress.say(f"characterisation done, {raw['cpu_s']:.0f} CPU-s in {time.monotonic() - began:.0f} s")
    return model.check_tables(raw)


FIGURES = ("stage_vctl_v", "dll_lock_ns", "dll_settle_ns", "dll_p0_ps", "dll_ref_p0_ps", "dll_vctl_v", "route_ps",
           "clock_launch_ps", "clock_route_ps", "clock_route_wander_ps", "clock_buffer_ps", "rise_fall_ps", "edge_band_ps",
           "xtalk_same_ps", "xtalk_opposite_ps", "xtalk_bench_offset_ps", "sa_setup_ps", "sa_hold_ps",
           "sa_clk_to_q_ps", "retime_setup_ps", "retime_clock_ps", "trim_steps_per_ui", "trim_supply_ps_per_mv")


def figures(tables):
    """name = number figures of a characterisation, for a bench's stdout."""
    out = {}
    for name in FIGURES:
        value = tables.get(name)
        if value is not None:
            out[name] = float(value)
    out["trim_span_ps"] = tables["trim_ps"][-1] - tables["trim_ps"][0]
    out["trim_ps_code0"] = tables["trim_ps"][0]
    out["eye_model_ps"] = model.eye_width_ps(tables)
    if tables["dll_phase_ps"]:
        for k in range(1, 4):
            out[f"dll_phase{k}_ps"] = tables["dll_phase_ps"][k]
    out["dll_locked"] = 0.0 if tables["dll_lock_ns"] is None else 1.0
    for name, value in tables["cpu_s_parts"].items():
        out[f"cpu_s_{name}"] = float(value)
    out["cpu_s"] = float(tables["cpu_s"])
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the blocks for the link model at one corner.")
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--out", required=True, help="JSON file for the tables")
    parser.add_argument("--folder", help="run folder (default build/work/model/CORNER)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--rate", type=float, default=1000.0 / model.UI_PS, help="line rate in Gb/s (1.6 or 2.0)")
    options = parser.parse_args(argv)
    ui_ps = model.check_ui(round(1000.0 / options.rate, 3))
    if options.corner and not spice.under_signoff():
        os.environ["PIRWAVE_CORNER"] = options.corner
    corner = spice.corner_name()
    folder = Path(options.folder) if options.folder else ROOT / "build" / "work" / "model" / corner
    command = f"python3 -m pirwave.characterise --corner {corner} --out {options.out}"
    if ui_ps != model.UI_PS:
        command += f" --rate {options.rate:g}"
    began = time.time()
    tables = characterise(folder, jobs=options.jobs, generated_by=command, ui_ps=ui_ps)
    model.save_tables(tables, options.out)
    for name, value in figures(tables).items():
        print(f"{name} = {value:.6g}")
    print(f"wall_s = {time.time() - began:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, CharacteriseError, model.TableError, ValueError, OSError) as failure:
        print(f"characterisation failed: {failure}", file=sys.stderr)
        sys.exit(1)
