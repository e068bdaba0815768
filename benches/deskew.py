#!/usr/bin/env python3
"""Deskew bench: all 128 codes at once, one phase select and trim for each, on real DLL phases."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.stage_char import characterise  # noqa: E402
from pirwave import deskew, spice  # noqa: E402
from pirwave.waves import crossings, read_wrdata  # noqa: E402

PERIOD = 2.5e-9
STOP = 7.4e-9
GROUPS = 16
PER_GROUP = 8
TOP = deskew.TRIMS - 1
SLOW_NODES = {"a": "in", "c": "a", "e": "c", "g": "e"}


def code_of(instance):
    """Phase and trim code of an instance: four groups a phase, eight codes a group."""
    return instance // deskew.TRIMS, instance % deskew.TRIMS


def line(vctl):
    """The DLL's line with its taps, detector buffers and spine drivers, as in the dll level, on a fixed vctl."""
    text = f"""
Vdd vdd 0 {{vdd}}
Vc vctl 0 {vctl}
Vin src 0 PULSE(0 {{vdd}} 50p 40p 40p {PERIOD / 2 - 40e-12:.4g} {PERIOD:.4g})
Rin src srcr 100
Xrb1 refb srcr vdd 0 sg13g2_inv_1
Xrb2 rin refb vdd 0 sg13g2_inv_4
Xs0 rin d0 vctl vdd 0 dll_stage
Xs1 d0 d1 vctl vdd 0 dll_stage
Xs2 d1 d2 vctl vdd 0 dll_stage
Xs3 d2 d3 vctl vdd 0 dll_stage
Xs4 d3 d4 vctl vdd 0 dll_stage
Xs5 d4 d5 vctl vdd 0 dll_stage
Xwp4 p4 0 cparasitic c=20f
"""
    for k in range(5):
        text += (f"Xl{k} dl{k} d{k} vdd 0 sg13g2_inv_1\nXm{k} dm{k} dl{k} vdd 0 sg13g2_inv_1\n"
                 f"Xa{k} s{k} d{k} vdd 0 sg13g2_inv_2\nXb{k} p{k} s{k} vdd 0 sg13g2_inv_8\n"
                 f"Xw{k} d{k} 0 cparasitic c=3f\n")
    return text


def spines(load=True):
    """Each group's four phase buffers, as a receive lane meets the spines; with load=False their
    outputs carry a capacitor in place of the eight phase selects (36 fF, as in the lane bench)."""
    text = ""
    for group in range(GROUPS):
        for k in range(4):
            text += f"Xpb{group}_{k} pb{group}_{k} p{k} vdd 0 sg13g2_buf_4\n"
            text += f"Xwp{group}_{k} pb{group}_{k} 0 cparasitic c={12 if load else 36}f\n"
    return text


def paths():
    """Phase select, trim, clock buffer and SA clock load for every code; two bias replicas share the 128 trims."""
    text = "Vhi hi 0 {vdd}\n"
    for side in range(2):
        text += f"Xbias{side} vctl vbias{side} vdd 0 dll_bias\nXwv{side} vbias{side} 0 cparasitic c=20f\n"
    for n in range(GROUPS * PER_GROUP):
        phase, code = code_of(n)
        group = n // PER_GROUP
        inputs = " ".join(f"pb{group}_{k}" for k in range(4))
        select = " ".join("hi" if k == phase else "0" for k in range(4))
        bits = " ".join("hi" if code >> i & 1 else "0" for i in range(5))
        # the SA's clock input is its 16 fF gate load in the wire load of ck: the regenerating SA would
        # cost more CPU than the whole path and moves every code alike
        text += (f"Xps{n} {inputs} {select} cs{n} vdd 0 rx_phsel\n"
                 f"Xwcs{n} cs{n} 0 cparasitic c=3f\n"
                 f"Xtr{n} cs{n} ct{n} {bits} vbias{group % 2} vdd 0 rx_trim\n"
                 f"Xcb{n} ck{n} ct{n} vdd 0 sg13g2_buf_4\n"
                 f"Xwck{n} ck{n} 0 cparasitic c=19f\n")
    return text


def lock(folder, vctl):
    """The vctl at which d0 to d4 is one period, as the loop would hold it, by one secant step."""
    near = [vctl - 0.005, vctl + 0.005]
    control = "".join(f"alter vc dc = {v}\ntran 10p 9n\nwrdata line_{k}.txt v(d0) v(d4)\n" for k, v in enumerate(near))
    text = spice.run("deskew line lock", line(near[0]) + spines(load=False) + f".control\n{control}rusage\n.endc\n",
                     folder, "lock")
    total = []
    for k in range(2):
        waves = read_wrdata(Path(folder) / f"line_{k}.txt", ["d0", "d4"])
        total.append(follow(waves, ["d0", "d4"], spice.vdd() / 2)[-1])
    return float(np.interp(PERIOD, total[::-1], near[::-1])), spice.cpu_seconds(text)


def follow(waves, names, level, start=PERIOD):
    """Times from a d0 rising edge after START to the next rising edge of each following net in turn."""
    edges = [crossings(waves["time"], waves[n], level, 1) for n in names]
    t0 = edges[0][edges[0] > start]
    if t0.size == 0:
        raise RuntimeError("no reference edge")
    t = t0[0]
    out = []
    for net, e in zip(names[1:], edges[1:]):
        later = e[e > t]
        if later.size == 0:
            raise RuntimeError(f"the clock edge was lost before {net}")
        t = later[0]
        out.append(t - t0[0])
    return out


def probes():
    top = [n for n in range(GROUPS * PER_GROUP) if code_of(n)[1] == TOP]
    names = [f"d{k}" for k in range(4)] + [f"ck{n}" for n in range(GROUPS * PER_GROUP)] + ["vbias0", "vbias1"]
    for n in top:
        names += [f"cs{n}"] + [f"xtr{n}.{node}" for node in SLOW_NODES]
    return names, top


def codes(folder, vctl):
    """Delay (ps) from d0 to each SA clock for every code, the top code's node swings (s) and the vbias ripple (V)."""
    names, top = probes()
    # 128 paths put a clock edge in nearly every time step, so trtol=3 keeps every delay within
    # 1 ps of trtol=1 at two thirds of its CPU time
    body = (".option trtol=3\n" + line(vctl) + spines() + paths() + ".control\n"
            + f"tran 20p {STOP:.4g}\nwrdata codes.txt " + " ".join(f"v({n})" for n in names) + "\nrusage\n.endc\n")
    text = spice.run("deskew codes, all 128 at once", body, folder, "codes")
    waves = read_wrdata(Path(folder) / "codes.txt", names)
    level = spice.vdd() / 2
    table = np.zeros((4, deskew.TRIMS))
    for n in range(GROUPS * PER_GROUP):
        phase, code = code_of(n)
        chain = ["d0"] + ([f"d{phase}"] if phase else []) + [f"ck{n}"]
        table[phase, code] = follow(waves, chain, level)[-1] * 1e12

    swings = {}
    for n in top:
        for node, driver in SLOW_NODES.items():
            source = waves[f"cs{n}"] if driver == "in" else waves[f"xtr{n}.{driver}"]
            swings[f"phase{code_of(n)[0]}.{node}"] = deskew.swing_times(
                waves["time"], source, waves[f"xtr{n}.{node}"], spice.vdd(), start=PERIOD, until=STOP - PERIOD / 2)

    settled = waves["time"] > PERIOD
    ripple = max(float(np.ptp(waves[f"vbias{side}"][settled])) for side in range(2))
    return table, swings, ripple, spice.cpu_seconds(text)


def main(folder=None):
    folder = Path(folder) if folder else spice.run_folder("deskew")
    vctl, cpu = characterise(folder)
    vctl, spent = lock(folder, vctl)
    cpu += spent
    table, swings, ripple, spent = codes(folder, vctl)
    cpu += spent
    np.savetxt(folder / "delays_ps.txt", table, fmt="%.2f", header="rows: phase 0..3, columns: trim 0..31, ps from d0")

    found = deskew.figures(table)
    found.update(deskew.trim_figures(table))
    spans = table[:, -1] - table[:, 0]
    name, swing = deskew.slowest(swings)
    print(f"vctl = {vctl:.4f}")
    for key, value in found.items():
        print(f"{key} = {value:.1f}")
    print(f"trim_span_min_ps = {spans.min():.1f}")
    print(f"trim_span_max_ps = {spans.max():.1f}")
    print(f"slowest_swing_ps = {swing * 1e12:.1f}")
    print(f"slowest_swing_share = {swing / (PERIOD / 2):.3f}")
    print(f"vbias_ripple_mv = {ripple * 1e3:.2f}")
    print(f"codes_cpu_s = {spent:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    with open(folder / "swings.txt", "w") as out:
        for key, values in swings.items():
            out.write(f"{key} " + " ".join(f"{v * 1e12:.1f}" for v in values) + "\n")
        out.write(f"slowest {name}\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else None))
    except (spice.SpiceError, RuntimeError, ValueError, OSError) as error:
        print(f"deskew bench failed: {error}", file=sys.stderr)
        sys.exit(1)
