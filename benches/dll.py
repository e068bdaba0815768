#!/usr/bin/env python3
"""DLL bench: phase accuracy of the settled loop with the slice's loads on spines and vbias."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import stage_char  # noqa: E402
from pirwave import phase, spice  # noqa: E402
from pirwave.characterise import PB_WIRE_FF, SPINE_WIRE_FF  # noqa: E402

PERIOD = 2.5e-9
EDGE = 40e-12
FIRST_EDGE = 1e-9
LANES = 16
STEP = "20p"
TAPS = 5

# Each other lane's buffered phase carries its wire, eight rx_phsel inputs, an inv_4 and an inv_2,
# which come to about 36 fF.
OTHER_PB_FF = 36

# lane 0's trims at the reset code; four starvers in every trim
CODE = 16
STARVERS = 4

# The line starts empty, so the detector, not yet armed, must see the first feedback edge well
# before the second reference edge: arming takes about 250 ps at slow before up can be set. The
# first clock period is STRETCH longer, and the loop starts from the vctl for a 612 ps stage, which
# the first dn pulse of about 450 ps brings back near lock.
START_DELAY = 612e-12
STRETCH = 400e-12

# Settled when the mean vctl moves less than DRIFT between chunks twice in a row, so that a chunk
# that straddles the turn of the first correction is not taken for the end.
CHUNK = 8 * PERIOD
CHUNKS = 10
DRIFT = 0.4e-3
EDGES = 7

# detector storage nodes forced at t = 0, as fractions of vdd
STATE_IC = {
    "clear": {},
    "up": {"xdll.xpd.uqb": 0.0, "xdll.up": 1.0, "xdll.xpd.un": 1.0},
    "dn": {"xdll.xpd.dqb": 0.0, "xdll.dn": 1.0, "xdll.xpd.dnn": 1.0},
    # A running loop with the detector not yet armed. Both flops are cleared too, because their
    # outputs are dynamic nodes while ref and fb are low, and the operating point leaves them anywhere.
    "running": {"xdll.xpd.aqb": 1.0, "xdll.xpd.arm": 0.0, "xdll.xpd.uqb": 1.0, "xdll.up": 0.0,
                "xdll.xpd.dqb": 1.0, "xdll.dn": 0.0},
}

LEVEL = ROOT / "levels" / "dll.sp"


class BenchError(RuntimeError):
    pass


def clock_pwl(level, stop, gaps=(), invert=False, stretch=0.0):
    """400 MHz clock with EDGE-wide transitions from FIRST_EDGE, held low over each (from, to) gap.

    stretch: added to the first period only.
    """
    low, high = (level, 0.0) if invert else (0.0, level)
    points = [(0.0, low)]
    t = FIRST_EDGE
    while t < stop:
        if not any(a <= t < b for a, b in gaps):
            points += [(t, low), (t + EDGE, high), (t + PERIOD / 2, high), (t + PERIOD / 2 + EDGE, low)]
        t += PERIOD + (stretch if t == FIRST_EDGE else 0.0)
    return " ".join(f"{a:.5e} {b:.4g}" for a, b in points)


def start_pwl(level, spans):
    """start high over each (from, to) span, with EDGE-wide transitions."""
    points = [(0.0, level if spans and spans[0][0] == 0 else 0.0)]
    for a, b in spans:
        if a > 0:
            points += [(a, 0.0), (a + EDGE, level)]
        points += [(b, level), (b + EDGE, 0.0)]
    return " ".join(f"{a:.5e} {b:.4g}" for a, b in points)


def loads(real, cells):
    """Phase spines and vbias loaded as by the slice's 16 receive lanes.

    real: lane 0's spine buffers and four SA clock paths in transistors, the other lanes' spine
    buffers, and the trims' charge on vbias (see vbias_loads); otherwise one kit inverter input per
    phase select, which has about the same gate area.
    """
    lines = [f"Xsw{k} p{k} 0 cparasitic c={SPINE_WIRE_FF}f" for k in range(4)]
    if not real:
        for k in range(4):
            lines.append(f"Xps{k} ck{k} p{k} vdd 0 sg13g2_inv_1 m={4 * LANES}")
            lines.append(f"Xtr{k} 0 vbias 0 0 sg13_lv_nmos w=4u l=0.13u m={LANES}")
            lines.append(f"Xtl{k} ck{k} 0 cparasitic c={5 * LANES}f")
        lines.append("Xvw vbias 0 cparasitic c=100f")
        return lines

    missing = [name for name in ("rx_phsel", "rx_trim") if f".subckt {name} " not in cells]
    if missing:
        raise BenchError(f"the netlist has no {', '.join(missing)}")

    # lane 0's spine buffers with the loads of rx_lane: its own four SA selects are real, its four
    # retime selects are gate pairs
    for k in range(4):
        lines += [f"Xpb{k} pb{k} p{k} vdd 0 sg13g2_buf_4",
                  f"Xwp{k} pb{k} 0 cparasitic c={PB_WIRE_FF}f",
                  f"Xgp{k} vdd pb{k} vdd vdd sg13_lv_pmos w=0.8u l=0.13u m=4",
                  f"Xgn{k} vdd pb{k} vdd 0 sg13_lv_nmos w=1u l=0.13u m=4",
                  f"Xsq{k} sq{k} pb{k} vdd 0 sg13g2_inv_4",
                  f"Xwq{k} sq{k} 0 cparasitic c=6f",
                  f"Xsd{k} sd{k} pb{k} vdd 0 sg13g2_inv_2",
                  f"Xwd{k} sd{k} 0 cparasitic c=1f"]

    # The other 15 lanes' spine buffers and the calibration replica's, which buffers each spine as a
    # lane does. A kit cell takes m safely, because its transistors carry m=1.
    for k in range(4):
        lines += [f"Xsp{k} sp{k} p{k} vdd 0 sg13g2_buf_4 m={LANES}",
                  f"Xws{k} sp{k} 0 cparasitic c={OTHER_PB_FF * LANES}f"]

    # lane 0's SA clock paths, SA j on phase j
    bits = " ".join("vdd" if CODE >> i & 1 else "0" for i in range(5))
    for j in range(4):
        inputs = " ".join(f"pb{(j + n) % 4}" for n in range(4))
        lines += [f"Xps{j} {inputs} vdd 0 0 0 cs{j} vdd 0 rx_phsel",
                  f"Xwcs{j} cs{j} 0 cparasitic c=3f",
                  f"Xtr{j} cs{j} ct{j} {bits} vbt vdd 0 rx_trim",
                  f"Xcb{j} ck{j} ct{j} vdd 0 sg13g2_buf_4",
                  f"Xwck{j} ck{j} 0 cparasitic c=3f",
                  # the SA's clock pin as gate pairs: boost inverter and tail, boost and reset pull-ups
                  f"Xkn{j} 0 ck{j} 0 0 sg13_lv_nmos w=12u l=0.13u",
                  f"Xkp{j} vdd ck{j} vdd vdd sg13_lv_pmos w=2.4u l=0.13u"]
    return lines + vbias_loads()


def vbias_loads(ui=PERIOD / 4):
    """vbias with the charge of the slice's 64 trims, their kicks spread evenly over the UI.

    Lane 0's four trims sit on a quiet copy of vbias, so the current drawn through Vsn is their kick
    alone. vbias itself carries the starver gates of the 64 trims and the calibration replica's two
    at rest, and LANES copies of that kick, lane L delayed by L / LANES of a UI. The replica's trims
    switch only while N is measured, so they add no kick.
    """
    step = ui / LANES
    lines = ["Xvw vbias 0 cparasitic c=100f",
             # the lanes' trims and the calibration replica's two
             f"Xvg 0 vbias 0 0 sg13_lv_nmos w=3.6u l=0.25u ng=2 m={STARVERS * (4 * LANES + 2)}",
             # 5 ns low-pass: follows vctl's settling, passes 2 % of the ripple at 1.6 GHz
             "Gvl 0 vbl vbias 0 1m", "Rvl vbl 0 1k", "Cvl vbl 0 5p",
             "Evf vbf 0 vbl 0 1",
             "Vsn vbf vbt 0",
             "Hkick hk 0 Vsn 1k",
             "Rkick hk e0 50"]

    # Lossless lines, relaxed with rel=10 to keep the time step, and a matched end. The source
    # resistor halves the sensed 1 kV/A, so each tap draws it again at 2 mS.
    lines += [f"Tlane{n} e{n - 1} 0 e{n} 0 Z0=50 TD={step:.6g} rel=10" for n in range(1, LANES)]
    lines.append(f"Rend e{LANES - 1} 0 50")
    lines += [f"Glane{n} vbias 0 e{n} 0 2m" for n in range(LANES)]
    return lines


def netlist(stop, spans, gaps, ics, real, cells, stretch=0.0):
    vdd = spice.vdd()
    body = [f".include {LEVEL}", ""]
    body += [
        "Vdd vdd 0 {vdd}",
        f"Vt st 0 pwl({clock_pwl(vdd, stop, gaps, stretch=stretch)})",
        f"Vc sc 0 pwl({clock_pwl(vdd, stop, gaps, invert=True, stretch=stretch)})",
        "Rt st bt 100",
        "Rc sc bc 100",
        "Xbt1 ct bt vdd 0 sg13g2_buf_2",
        "Xbc1 cc bc vdd 0 sg13g2_buf_2",
        "Xbt2 ckt ct vdd 0 sg13g2_buf_8",
        "Xbc2 ckc cc vdd 0 sg13g2_buf_8",
        "Ct ckt 0 150f",
        "Cc ckc 0 150f",
        "Xcb ckt ckc ref vdd 0 rx_clkbuf",
        f"Vs ss 0 pwl({start_pwl(vdd, spans)})",
        "Rs ss bs 100",
        "Xsb start bs vdd 0 sg13g2_buf_2",
        "Xdll ref start p0 p1 p2 p3 vctl vbias lock vdd 0 dll",
        "Clk lock 0 5f",
        *loads(real, cells),
    ]
    if ics:
        body.append(".ic " + " ".join(f"v({node})={value:.4g}" for node, value in ics.items()))
    return body


def edge_measures(tag, net, begin, count):
    half = spice.vdd() / 2
    return [f"meas tran {tag}_{n} when v({net})={half} rise={n} from={begin}" for n in range(1, count + 1)]


def spine_measures(begin, count=EDGES):
    return [line for k in range(4) for line in edge_measures(f"e{k}", f"p{k}", begin, count)]


def tap_measures(begin, count=EDGES):
    return [line for k in range(TAPS) for line in edge_measures(f"d{k}", f"xdll.d{k}", begin, count)]


def edges(values, tag, count, nets=4):
    return [[values[f"{tag}{k}_{n}"] for n in range(1, count + 1)] for k in range(nets)]


def settle_control(stop):
    """Run chunk by chunk until the mean vctl stops moving, then measure taps and spines in the last chunk."""
    return [
        f"let t0 = {FIRST_EDGE:.4e}",
        f"let t1 = {FIRST_EDGE + CHUNK:.4e}",
        "let vprev = 10",
        "let dprev = 10",
        "let chunks = 1",
        "stop when time > $&t1",
        f"tran {STEP} {stop:.5e}",
        f"while chunks lt {CHUNKS}",
        "  meas tran vavg avg v(vctl) from=$&t0 to=$&t1",
        "  let drift = vavg - vprev",
        f"  if abs(drift) lt {DRIFT:.3e}",
        f"    if abs(dprev) lt {DRIFT:.3e}",
        "      break",
        "    end",
        "  end",
        "  let dprev = drift",
        "  let vprev = vavg",
        "  let t0 = t1",
        f"  let t1 = t1 + {CHUNK:.4e}",
        "  let chunks = chunks + 1",
        "  delete all",
        "  stop when time > $&t1",
        "  resume",
        "end",
        "meas tran vavg avg v(vctl) from=$&t0 to=$&t1",
        "meas tran vbias_pp pp v(vbias) from=$&t0 to=$&t1",
        "let drift = vavg - vprev",
        "let settle = t0",
        "echo drift = $&drift",
        "echo dprev = $&dprev",
        "echo settle = $&settle",
        "echo chunks = $&chunks",
        *spine_measures("$&t0"),
        *tap_measures("$&t0"),
    ]


def loaded_case(vctl, cells):
    stop = FIRST_EDGE + (CHUNKS + 1) * CHUNK
    vdd = spice.vdd()
    ics = {node: value * vdd for node, value in STATE_IC["running"].items()}
    ics["vctl"] = vctl
    body = netlist(stop, [], [], ics, True, cells, STRETCH)
    saves = " ".join([f"v(p{k})" for k in range(4)] + [f"v(xdll.d{k})" for k in range(TAPS)])
    control = [".control", f"save {saves} v(vctl) v(vbias)", *settle_control(stop), "rusage", ".endc"]
    return "\n".join(body + control)


def main():
    folder = spice.run_folder("dll")
    cells = spice.netlist(folder).read_text().lower()
    try:
        vctl_start, cpu = stage_char.characterise(folder / "stage_char", START_DELAY)
        log = spice.run("dll bench, settled loop with the slice's loads", loaded_case(vctl_start, cells),
                        folder, "loaded")
        cpu += spice.cpu_seconds(log)
        values = spice.measures(log)
        table = phase.phase_table(edges(values, "e", EDGES))
        taps = edges(values, "d", EDGES, TAPS)
        chain = phase.chain_delays(taps).mean(axis=0)
        spines = edges(values, "e", EDGES)
        drivers = [phase.chain_delays([taps[k], spines[k]]).mean() for k in range(4)]
        steps = phase.step_errors(table)
        settled = abs(values["drift"]) < DRIFT and abs(values["dprev"]) < DRIFT
    except (spice.SpiceError, RuntimeError, ValueError, KeyError) as error:
        print(f"dll bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.spent():.1f}")  # what the runs before the failure spent
        return 1

    print(f"phase_error_deg = {phase.worst(steps):.2f}")
    print(f"cumulative_error_deg = {phase.worst(phase.cumulative_errors(table)):.2f}")
    for k, step in enumerate(steps.mean(axis=0)):
        print(f"spine_p{k}_p{(k + 1) % 4}_ps = {(90 + step) / 360 * PERIOD * 1e12:.1f}")
    for k, delay in enumerate(chain):
        print(f"tap_d{k}_d{k + 1}_ps = {delay * 1e12:.1f}")
    print(f"tap_line_error_ps = {(chain.sum() - PERIOD) * 1e12:.1f}")
    for k, delay in enumerate(drivers):
        print(f"spine_delay_p{k}_ps = {delay * 1e12:.1f}")
    print(f"vctl_start = {vctl_start:.4f}")
    print(f"vctl_locked = {values['vavg']:.4f}")
    print(f"vctl_drift_mv = {values['drift'] * 1e3:.3f}")
    print(f"vbias_ripple_mv = {values['vbias_pp'] * 1e3:.2f}")
    print(f"settle_ns = {values['settle'] * 1e9:.1f}")
    print(f"settled = {int(settled)}")
    print(f"cpu_s = {cpu:.1f}")
    if not settled:
        print(f"dll bench: vctl still moved {values['drift'] * 1e3:.2f} mV in the last of {CHUNKS} chunks",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
