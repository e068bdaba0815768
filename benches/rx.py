#!/usr/bin/env python3
"""Receive lane bench: bit order, clock-to-q and latch margins of rx_lane at one corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.stage_char import characterise  # noqa: E402
from pirwave import spice  # noqa: E402
from pirwave.prbs import prbs7  # noqa: E402
from pirwave.rxorder import serial  # noqa: E402
from pirwave.rxtiming import delays, margins  # noqa: E402
from pirwave.waves import crossings, read_wrdata  # noqa: E402

UI = 625e-12
PERIOD = 4 * UI
EDGE = 40e-12
START = 1e-9
RESET_END = 4e-9
TRIM_CODE = 16
FIXED_WORDS = ["11110000", "10101010", "11001100", "10000000", "01111111"]
PREAMBLE = "1010"
POSTAMBLE = "01101001"
CPU = []


def simulate_text(title, body, folder, name):
    text = spice.run(title, body, folder, name)
    CPU.append(spice.cpu_seconds(text))
    return text

def payload(prbs_bits=127, fixed=True):
    words = [int(c) for word in FIXED_WORDS for c in word] if fixed else []
    return words + [int(b) for b in prbs7(prbs_bits)]


def pwl(bits, start, level):
    """Data PWL from START, one UI a bit, EDGE wide transitions."""
    points = [(0.0, bits[0])]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            t = start + n * UI
            points += [(t - EDGE / 2, bits[n - 1]), (t + EDGE / 2, bits[n])]
    return " ".join(f"{t:.4e} {level if b else 0}" for t, b in points)


def deck(bits, data_start, phase, code, stop, vbias_ratio):
    vdd = spice.vdd()
    inverse = [1 - b for b in bits]
    lines = [f".include {ROOT}/levels/rx_lane.sp", ""]

    lines.append("* supply")
    lines.append("Vdd vdd 0 {vdd}")
    lines.append("")

    lines.append("* data as the last repeater drives it, into the bump")
    for name, seq in (("t", bits), ("c", inverse)):
        lines += [f"V{name} {name}src 0 pwl({pwl(seq, data_start, vdd)})",
                  f"R{name} {name}src {name}a 100",
                  f"X{name}1 {name}b {name}a vdd 0 sg13g2_inv_2",
                  f"X{name}2 {name}d {name}b vdd 0 sg13g2_inv_16",
                  f"Xc{name} {name}d vdd 0 bump_esd"]
    lines.append("")

    lines.append("* DLL phases from the bench, 400 MHz")
    for k in range(4):
        lines += [f"Vp{k} p{k}src 0 pulse(0 {vdd} {START + k * UI:.4e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} {PERIOD})",
                  f"Rp{k} p{k}src p{k}a 100",
                  f"Xp{k} p{k} p{k}a vdd 0 sg13g2_buf_8",
                  f"Xwp{k} p{k} 0 cparasitic c=40f"]
    lines.append("")

    lines.append("* control voltage from a divider, buffered as the DLL does, codes and reset")
    lines += [f"Xrb1 vdd vctl 0 rppd w=1u l={(1 - vbias_ratio) * 20:.3f}u",
              f"Xrb2 vctl 0 0 rppd w=1u l={vbias_ratio * 20:.3f}u",
              "Xcb vctl 0 cap_cmim w=10u l=10u",
              "Xbias vctl vbias vdd 0 dll_bias"]
    for j in range(4):
        lines.append(f"Vs{j} s{j} 0 {vdd if j == phase else 0}")
    for i in range(5):
        lines.append(f"Vb{i} b{i} 0 {vdd if code >> i & 1 else 0}")
    lines += [f"Vrst rstsrc 0 pwl(0 {vdd} {RESET_END:.4e} {vdd} {RESET_END + EDGE:.4e} 0)",
              "Rrst rstsrc rst 1k"]
    lines.append("")

    lines.append("* lane and the RTL clock load")
    lines.append("Xlane td cd p0 p1 p2 p3 vbias s0 s1 s2 s3 b0 b1 b2 b3 b4 rst "
                 "q0 q1 q2 q3 q4 q5 q6 q7 clk200 vdd 0 rx_lane")
    lines.append("Xclk clkbuf clk200 vdd 0 sg13g2_buf_1")
    for i in range(8):
        lines.append(f"Xq{i} qb{i} q{i} vdd 0 sg13g2_inv_1")
    lines.append("")

    lines.append(f".tran 10p {stop:.4e} 0 40p")
    probes = waves_probed()
    lines += [".control", "run", f"wrdata waves.dat {' '.join(f'v({p})' for p in probes)}", "rusage", ".endc"]
    return "\n".join(lines)


def waves_probed():
    probes = ["p0", "p1", "p2", "p3", "td", "cd", "clk200", *(f"q{i}" for i in range(8))]
    for k in range(4):
        probes += [f"xlane.ck{k}", f"xlane.d{k}", f"xlane.crn{k}", f"xlane.r{k}", f"xlane.x{k}"]
    probes += ["xlane.p2n", "xlane.c2n", "xlane.c2t"]
    return probes


def simulate(folder, name, bits, data_start, phase, code, stop, vbias_ratio):
    text = simulate_text(f"rx lane, phase {phase}, trim {code}",
                         deck(bits, data_start, phase, code, stop, vbias_ratio), folder, name)
    probes = waves_probed()
    waves = read_wrdata(Path(folder) / "waves.dat", probes)
    (Path(folder) / "waves.dat").rename(Path(folder) / f"{name}.dat")
    return text, waves


def edges(waves, name, direction=0):
    return crossings(waves["time"], waves[name], spice.vdd() / 2, direction)


def sampling_delay(waves, phase):
    """Delay from the bench phase to SA 0's clock."""
    source = edges(waves, f"p{phase % 4}", +1)
    clock = edges(waves, "xlane.ck0", +1)
    clock = clock[clock > source[0]]
    return float(np.median(delays(source, clock)))


def data_delay(waves, data_start):
    """Delay from a data edge at the source to the bump, from the first few edges."""
    seen = edges(waves, "td")
    seen = seen[seen > data_start - UI / 2]
    launch = data_start + UI * np.round((seen - data_start) / UI)
    return float(np.median(seen - launch))


def analyse(waves, phase, bits, first_payload, count):
    """Bit errors, clock-to-q and margins of one run."""
    time = waves["time"]
    rises = edges(waves, "clk200", +1)
    rises = rises[rises > RESET_END + 2 * PERIOD]
    words = []
    for t in rises:
        index = np.searchsorted(time, t)
        words.append([int(waves[f"q{i}"][index] > spice.vdd() / 2) for i in range(8)])
    stream = serial(words, phase)

    # align the payload to the stream by the best bit slip
    sent = bits[first_payload:first_payload + count]
    best = None
    for offset in range(0, len(stream) - count + 1):
        errors = sum(a != b for a, b in zip(stream[offset:offset + count], sent))
        if best is None or errors < best:
            best = errors
    if best is None:
        raise RuntimeError("the run is too short to hold the payload")

    figures = {"bit_errors": best}
    after = RESET_END + 2 * PERIOD

    def later(values):
        return values[values > after]

    clock_to_q, retime, relatch, capture = [], [], [], []
    for k in range(4):
        decisions = later(edges(waves, f"xlane.d{k}"))
        if decisions.size:
            clock_to_q.append(delays(edges(waves, f"xlane.ck{k}", +1), decisions).max())
        retime.append(margins(later(edges(waves, f"xlane.crn{k}", -1)), decisions))
        figures[f"retime_setup_sa{k}"] = retime[-1][0] if retime[-1][0] is not None else float("nan")
        retime_phase = (k + phase + 3) % 4
        if retime_phase in (0, 1):
            relatch.append(margins(later(edges(waves, "xlane.p2n", -1)), later(edges(waves, f"xlane.r{k}"))))
        selected = later(edges(waves, f"xlane.x{k}"))
        capture.append(margins(later(edges(waves, "xlane.c2n", -1)), selected))
        capture.append(margins(later(edges(waves, "xlane.c2t", -1)), selected))

    def worst(pairs, side):
        values = [p[side] for p in pairs if p[side] is not None]
        return min(values) if values else float("nan")

    figures["sa_clock_to_q"] = max(clock_to_q)
    figures["retime_setup"] = worst(retime, 0)
    figures["retime_hold"] = worst(retime, 1)
    figures["relatch_setup"] = worst(relatch, 0)
    figures["relatch_hold"] = worst(relatch, 1)
    figures["capture_setup"] = worst(capture, 0)
    figures["capture_hold"] = worst(capture, 1)

    outputs = np.concatenate([later(edges(waves, f"q{i}")) for i in range(8)])
    before, after_edge = margins(rises[rises > after + PERIOD], outputs)
    figures["q_stable_before"] = before
    figures["q_stable_after"] = after_edge
    return figures


APERTURE_OFFSETS = np.arange(-75e-12, 76e-12, 3e-12)
APERTURE_CLOCK = 1e-9
# the two clock buffers, so that the offsets straddle the edge at the SA
APERTURE_BUFFERS = 250e-12
# Decisions are read this long after the source edge. A late step leaves the SA near its turn, and
# at slow it can take more than 300 ps after its clock to resolve.
APERTURE_READ = 1.45e-9


def aperture_deck(small, large, shift=0.0):
    """One SA per offset; inp steps from 0.6 V - SMALL to 0.6 V + LARGE at the clock plus SHIFT and the offset."""
    vdd = spice.vdd()
    lines = ["Vdd vdd 0 {vdd}", "Vcm cm 0 0.6",
             f"Vck cksrc 0 pwl(0 0 {APERTURE_CLOCK - EDGE / 2:.4e} 0 {APERTURE_CLOCK + EDGE / 2:.4e} {vdd})",
             "Rck cksrc cka 100", "Xck ckb cka vdd 0 sg13g2_buf_8"]
    for i, offset in enumerate(APERTURE_OFFSETS):
        t = APERTURE_CLOCK + APERTURE_BUFFERS + shift + offset
        lines += [f"Vi{i} i{i} 0 pwl(0 {0.6 - small} {t - 2.5e-12:.5e} {0.6 - small} {t + 2.5e-12:.5e} {0.6 + large})",
                  f"Ri{i} i{i} inp{i} 100",
                  f"Xb{i} ck{i} ckb vdd 0 sg13g2_buf_4",
                  f"Xsa{i} inp{i} cm ck{i} q{i} qb{i} vdd 0 rx_sa"]
    lines.append(f".tran 1p {APERTURE_CLOCK + APERTURE_READ + max(shift, 0.0):.4e}")
    probes = " ".join(f"v(q{i})" for i in range(len(APERTURE_OFFSETS)))
    lines += [".control", "run", f"wrdata waves.dat v(ck0) {probes}", "rusage", ".endc"]
    return "\n".join(lines)


def flip_time(folder, name, small, large):
    """Offset of the input step at which the decision turns from low to high, from the SA clock edge."""
    shift = 0.0
    # the buffers' delay moves with the corner, so the offsets move along until they straddle the flip
    for _ in range(4):
        simulate_text(f"rx_sa aperture, step {small * 1e3:.0f} to {large * 1e3:.0f} mV",
                      aperture_deck(small, large, shift), folder, name)
        names = ["ck0"] + [f"q{i}" for i in range(len(APERTURE_OFFSETS))]
        waves = read_wrdata(Path(folder) / "waves.dat", names)
        (Path(folder) / "waves.dat").rename(Path(folder) / f"{name}.dat")
        clock = edges(waves, "ck0", +1)[0]
        decided = np.array([waves[f"q{i}"][-1] > spice.vdd() / 2 for i in range(len(APERTURE_OFFSETS))])
        if decided.all():
            shift += APERTURE_OFFSETS[-1] - APERTURE_OFFSETS[0]
            continue
        if not decided.any():
            shift -= APERTURE_OFFSETS[-1] - APERTURE_OFFSETS[0]
            continue
        break
    # a large step that lands during regeneration can kick the latch back once, so the first
    # flip from the early side is the one that counts
    flips = np.nonzero(decided[:-1] != decided[1:])[0]
    if flips.size == 0 or not decided[0] or decided[-1]:
        raise RuntimeError(f"{name}: the decision does not flip over the step offsets")
    middle = (APERTURE_OFFSETS[flips[0]] + APERTURE_OFFSETS[flips[0] + 1]) / 2
    return APERTURE_CLOCK + APERTURE_BUFFERS + shift + middle - clock


def aperture(folder):
    """10 to 90 % width of the SA's sampling weight, from two unequal input steps."""
    early = flip_time(folder, "aperture_10", 0.18, 0.02)
    late = flip_time(folder, "aperture_90", 0.02, 0.18)
    return late - early, early, late


def phase_select_skew(folder):
    """Worst spread, over rising and falling edges, of the delay through rx_phsel from each input,
    and the mean rising delay."""
    vdd = spice.vdd()
    lines = ["Vdd vdd 0 {vdd}"]
    for k in range(4):
        lines += [f"Vp{k} p{k}src 0 pulse(0 {vdd} {START + k * UI:.4e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} {PERIOD})",
                  f"Rp{k} p{k}src p{k}a 100",
                  f"Xp{k} p{k} p{k}a vdd 0 sg13g2_buf_4"]
    for j in range(4):
        codes = " ".join(("vdd" if i == j else "0") for i in range(4))
        lines += [f"Xsel{j} p0 p1 p2 p3 {codes} out{j} vdd 0 rx_phsel",
                  f"Xload{j} load{j} out{j} vdd 0 sg13g2_buf_4",
                  f"Xw{j} out{j} 0 cparasitic c=3f"]
    lines.append(f".tran 1p {START + 2 * PERIOD:.4e}")
    names = [f"p{k}" for k in range(4)] + [f"out{j}" for j in range(4)]
    lines += [".control", "run", f"wrdata waves.dat {' '.join(f'v({n})' for n in names)}", "rusage", ".endc"]
    simulate_text("rx_phsel delay from each input", "\n".join(lines), folder, "phsel")
    waves = read_wrdata(Path(folder) / "waves.dat", names)
    (Path(folder) / "waves.dat").rename(Path(folder) / "phsel.dat")
    spread, rising = [], []
    for direction in (+1, -1):
        found = []
        for j in range(4):
            source = edges(waves, f"p{j}", direction)
            out = edges(waves, f"out{j}", direction)
            found.append(delays(source, out[out > source[0]]).mean())
        spread.append(max(found) - min(found))
        if direction > 0:
            rising = found
    return max(spread), float(np.mean(rising))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (default: the bench folder of the corner)")
    parser.add_argument("--phases", default="0,3,1,2", help="phase codes for the pattern runs")
    parser.add_argument("--sweep-phases", default="0,3", help="phase codes for the top trim codes")
    parser.add_argument("--sweep-codes", default="24,25,26,27,28,29,30,31")
    parser.add_argument("--sweep-prbs", type=int, default=24, help="PRBS bits in each sweep run")
    parser.add_argument("--prbs", type=int, default=127, help="PRBS bits in each pattern run")
    parser.add_argument("--vctl", type=float, help="divider ratio for vctl (default: the stage chain's 625 ps vctl "
                        "at the corner over vdd)")
    args = parser.parse_args()
    folder = args.out or spice.run_folder("rx")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    if args.vctl is None:
        vctl, cpu = characterise(folder)
        CPU.append(cpu)
        args.vctl = vctl / spice.vdd()
    figures["vctl"] = args.vctl * spice.vdd()
    width, early, late = aperture(folder)
    figures["sa_aperture"] = width
    figures["sa_aperture_start"] = early
    print(f"aperture {width:.3e} from {early:.3e}", file=sys.stderr, flush=True)

    skew, mean = phase_select_skew(folder)
    figures["phsel_skew"] = skew
    figures["phsel_delay"] = mean

    # calibrate the sampling point at the reset trim and at the top code
    quiet = [int(c) for c in PREAMBLE * 2]
    sampling = {}
    for code in (TRIM_CODE, 31):
        _, waves = simulate(folder, f"cal{code}", quiet, START + 4 * PERIOD, 0, code, START + 6 * PERIOD,
                            args.vctl)
        sampling[code] = sampling_delay(waves, 0)
    wire = data_delay(waves, START + 4 * PERIOD)

    def start_for(code):
        # put the SA 0 clock of phase 0 in the middle of a bit
        step = (sampling[31] - sampling[TRIM_CODE]) / (31 - TRIM_CODE)
        sample = sampling[TRIM_CODE] + (code - TRIM_CODE) * step
        first = START + sample - wire - UI / 2
        return first + PERIOD * np.ceil((RESET_END + 2 * PERIOD - first) / PERIOD)

    failed = False

    def run(tag, phase, code, prbs_bits, fixed=True):
        nonlocal failed
        body = payload(prbs_bits, fixed)
        bits = [int(c) for c in PREAMBLE] + body + [int(c) for c in POSTAMBLE]
        data_start = start_for(code)
        stop = data_start + len(bits) * UI + 4 * PERIOD
        _, waves = simulate(folder, tag, bits, data_start, phase, code, stop, args.vctl)
        found = analyse(waves, phase, bits, len(PREAMBLE), len(body))
        print(tag, found, file=sys.stderr, flush=True)
        if found["bit_errors"]:
            failed = True
        return found, len(body)

    for phase in (int(p) for p in args.phases.split(",") if p):
        found, count = run(f"phase{phase}", phase, TRIM_CODE, args.prbs)
        figures[f"bit_errors_phase{phase}"] = found["bit_errors"]
        figures["bits_checked"] = count
        for key, value in found.items():
            if key != "bit_errors" and not key.startswith("retime_setup_sa"):
                previous = figures.get(key)
                pick = max if key == "sa_clock_to_q" else min
                figures[key] = value if previous is None else pick(previous, value)

    # top trim codes: the retime must still catch every decision
    sweep_errors, sweep_checked = 0, 0
    for phase in (int(p) for p in args.sweep_phases.split(",") if p):
        for code in (int(c) for c in args.sweep_codes.split(",") if c):
            found, count = run(f"trim{code}_phase{phase}", phase, code, args.sweep_prbs, fixed=False)
            sweep_errors += found["bit_errors"]
            sweep_checked += count
            key = f"retime_setup_trim{code}"
            figures[key] = min(figures.get(key, found["retime_setup"]), found["retime_setup"])
            for k in range(4):
                slack = f"retime_slack_phase{phase}_sa{k}"
                value = found[f"retime_setup_sa{k}"]
                figures[slack] = float(np.fmin(figures.get(slack, value), value))
            figures["trim_sweep_retime_setup"] = min(figures.get("trim_sweep_retime_setup", figures[key]),
                                                     figures[key])
    if sweep_checked:
        figures["trim_sweep_bit_errors"] = sweep_errors
        figures["trim_sweep_bits_checked"] = sweep_checked

    figures["sampling_delay_trim16"] = sampling[TRIM_CODE]
    figures["sampling_delay_trim31"] = sampling[31]
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_s = {sum(CPU):.1f}")

    # (figure, least, most)
    limits = [("sa_aperture", None, 40e-12), ("phsel_skew", None, 5e-12), ("retime_setup", 100e-12, None), ("retime_hold", 100e-12, None),
              ("capture_setup", 100e-12, None), ("capture_hold", 100e-12, None),
              ("q_stable_before", 1e-9, None), ("q_stable_after", 1e-9, None),
              ("trim_sweep_retime_setup", 100e-12, None)]
    for key, least, most in limits:
        if key not in figures:
            continue
        value = figures[key]
        if not np.isfinite(value) or (least is not None and value < least) or (most is not None and value > most):
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError, OSError) as error:
        print(f"rx bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.spent():.1f}")  # what the runs before the failure spent
        sys.exit(1)
