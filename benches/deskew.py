#!/usr/bin/env python3
"""Deskew bench: all 128 codes at once, one phase select and trim for each, on real DLL phases."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.stage_char import characterise  # noqa: E402
from pirwave import deskew, spice  # noqa: E402
from pirwave.waves import crossings, read_wrdata  # noqa: E402

PERIOD = 2.5e-9
# the second-cycle edge of phase 3 at trim 31 comes at about 7.2 ns at slow
STOP = 7.4e-9
GROUPS = 16
PER_GROUP = 8
TOP = deskew.TRIMS - 1
SLOW_NODES = {"a": "in", "c": "a", "e": "c", "g": "e"}
LEVELS = ROOT / "levels"
LOOP = ("dll_pd", "dll_cp", "dll_lock", "dll_bias")

# The dll level goes into the deck whole except its pump, on the vctl that the stage characterisation
# gives for 625 ps: locking the loop would add about 100 ns to a transient of 128 trims, while the held
# vctl keeps the phases those of the slice's own line, taps, spine drivers and loads.
KEPT = ("dll_pd", "dll_lock", "dll_bias")

SPINE_WIRE = "160f"


def code_of(instance):
    """Phase and trim code of an instance: four groups a phase, eight codes a group."""
    return instance // deskew.TRIMS, instance % deskew.TRIMS


class Part:
    """One instance line of a subcircuit: name, nets, cell and parameters."""

    def __init__(self, tokens):
        if not tokens[0].lower().startswith("x"):
            raise ValueError(f"{tokens[0]}: only subcircuit instances are expected in a level")
        values = [t for t in tokens[1:] if "=" not in t]
        if len(values) < 2:
            raise ValueError(f"{tokens[0]}: no nets or no cell")
        self.name = tokens[0]
        self.nets = [n.lower() for n in values[:-1]]
        self.cell = values[-1].lower()
        self.params = [t for t in tokens[1:] if "=" in t]

    def line(self, rename, suffix=""):
        nets = " ".join(rename.get(n, n) for n in self.nets)
        return " ".join([self.name + suffix, nets, self.cell, *self.params])


def subckt(path, name):
    """Ports and instances of .subckt NAME in PATH, continuation lines joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    ports, parts, inside = None, [], False
    for text in lines:
        tokens = text.split()
        word = tokens[0].lower()
        if word == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            ports, inside = [t.lower() for t in tokens[2:]], True
        elif inside and word == ".ends":
            return ports, parts
        elif inside:
            parts.append(Part(tokens))
    raise ValueError(f"no complete subcircuit {name} in {path}")


def line(vctl, keep=(), nets=None):
    """The dll level's line, taps, detector buffers and spine drivers, flat, on a fixed vctl and a real clock.

    The level's loop cells are left out unless named in KEEP. Its ports keep their names, or take
    those in NETS, and vss is 0.
    """
    ports, parts = subckt(LEVELS / "dll.sp", "dll")
    if not any(part.cell == "dll_stage" for part in parts):
        raise ValueError("the dll level has no dll_stage")
    text = f"""
Vdd vdd 0 {{vdd}}
Vc vctl 0 {vctl}
Vin src 0 PULSE(0 {{vdd}} 50p 40p 40p {PERIOD / 2 - 40e-12:.4g} {PERIOD:.4g})
Rin src ref 100
"""
    rename = {"vss": "0", **(nets or {})}
    for part in parts:
        if part.cell in LOOP and part.cell not in keep:
            continue
        text += part.line(rename) + "\n"
    return text


def lane_spines():
    """The receive lane's spine buffers and every load on their outputs but the phase selects.

    Returns (parts, spine net of each phase, nets that are lane ports, phase selects on the spines).
    """
    ports, parts = subckt(LEVELS / "rx_lane.sp", "rx_lane")
    phases = [f"p{k}" for k in range(4)]
    supplies = {"vdd", "vss"}
    spine = {}
    buffers = []
    for part in parts:
        taps = [n for n in part.nets if n in phases]
        if not taps:
            continue
        others = [n for n in part.nets if n not in phases and n not in supplies]
        if len(taps) != 1 or len(others) != 1 or taps[0] in spine:
            raise ValueError(f"{part.name}: not a spine buffer of one phase")
        spine[taps[0]] = others[0]
        buffers.append(part)
    if sorted(spine) != phases:
        raise ValueError("the receive lane does not buffer all four phases")

    nets = set(spine.values())
    loads = [part for part in parts if part not in buffers and set(part.nets) & nets]
    selects = [part for part in loads if part.cell == "rx_phsel"]
    if any(sorted(part.nets[:4]) != sorted(nets) for part in selects):
        raise ValueError("a phase select of the lane does not take all four spines")
    loads = [part for part in loads if part.cell != "rx_phsel"]
    driven = {n for part in loads for n in part.nets} - nets - supplies
    wires = [part for part in parts if part.cell == "cparasitic" and part not in loads and set(part.nets) & driven]
    outside = sorted(driven & set(ports))
    return buffers + loads + wires, [spine[p] for p in phases], outside, len(selects)


def spines():
    """Spine wire and sixteen groups of the lane's spine buffers with their loads but the phase selects.

    Returns the deck text and each group's four lane spines.
    """
    parts, spine, outside, selects = lane_spines()
    if selects != PER_GROUP:
        raise ValueError(f"the lane has {selects} phase selects on its spines, the bench {PER_GROUP} a group")
    unknown = [n for n in outside if n != "rst"]
    if unknown:
        raise ValueError(f"the lane's spine loads reach its ports {', '.join(unknown)}")
    local = {n for part in parts for n in part.nets} - {"vdd", "vss", "rst"} - {f"p{k}" for k in range(4)}

    # the divider is held in reset: its clock input loads the spine alike in either state
    text = "".join(f"Xwsp{k} p{k} 0 cparasitic c={SPINE_WIRE}\n" for k in range(4)) + "Vhi hi 0 {vdd}\n"
    groups = []
    for group in range(GROUPS):
        rename = {n: f"{n}_g{group}" for n in local}
        rename.update({"vss": "0", "rst": "hi"})
        text += "".join(part.line(rename, f"_g{group}") + "\n" for part in parts)
        groups.append([rename[net] for net in spine])
    return text, groups


def paths(groups):
    """Phase select, trim, clock buffer and SA clock load for every code, on the lane spines of its group;
    the level's replica and one more share the 128 trims, 64 each as in a slice."""
    text = "Xbias1 vctl vbias1 vdd 0 dll_bias\n"
    text += "".join(f"Xwv{side} vbias{side} 0 cparasitic c=100f\n" for side in range(2))
    for n in range(GROUPS * PER_GROUP):
        phase, code = code_of(n)
        group = n // PER_GROUP
        select = " ".join("hi" if k == phase else "0" for k in range(4))
        bits = " ".join("hi" if code >> i & 1 else "0" for i in range(5))
        # the SA's clock input is its 16 fF gate load in the wire load of ck: the regenerating SA would
        # cost more CPU than the whole path and moves every code alike
        text += (f"Xps{n} {' '.join(groups[group])} {select} cs{n} vdd 0 rx_phsel\n"
                 f"Xwcs{n} cs{n} 0 cparasitic c=3f\n"
                 f"Xtr{n} cs{n} ct{n} {bits} vbias{group % 2} vdd 0 rx_trim\n"
                 f"Xcb{n} ck{n} ct{n} vdd 0 sg13g2_buf_4\n"
                 f"Xwck{n} ck{n} 0 cparasitic c=19f\n")
    return text


def slice_deck(vctl):
    """The dll level less its pump, start held low and lock loaded, its spines loaded by sixteen lanes
    that carry the 128 code paths."""
    loads, groups = spines()
    return (line(vctl, KEPT, {"vbias": "vbias0"}) + "Vstart start 0 0\nXwlk lock 0 cparasitic c=5f\n"
            + loads + paths(groups))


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
    names = [f"d{k}" for k in range(5)] + [f"ck{n}" for n in range(GROUPS * PER_GROUP)] + ["vbias0", "vbias1"]
    for n in top:
        names += [f"cs{n}"] + [f"xtr{n}.{node}" for node in SLOW_NODES]
    return names, top


def codes(folder, vctl):
    """Delay (ps) from d0 to each SA clock for every code, the top code's node swings (s), the mean and ripple
    of vbias (V) and the line's delay from d0 to d4 (s)."""
    names, top = probes()
    # 128 paths put a clock edge in nearly every time step, so trtol=3 keeps every delay within
    # 1 ps of trtol=1 at two thirds of its CPU time. KLU gives the same delays as the default solver
    # at 0.6 of its time, and the operating point always needs gmin stepping, so it starts there.
    body = (".option trtol=3 klu noopiter\n" + slice_deck(vctl) + ".control\n"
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
    time = waves["time"][settled]
    bias = float(np.trapezoid(waves["vbias0"][settled], time) / (time[-1] - time[0]))
    total = follow(waves, [f"d{k}" for k in range(5)], level)[-1]
    return table, swings, (bias, ripple), total, spice.cpu_seconds(text)


def main(folder=None):
    folder = Path(folder) if folder else spice.run_folder("deskew")
    vctl, cpu = characterise(folder)
    table, swings, (bias, ripple), total, spent = codes(folder, vctl)
    cpu += spent
    np.savetxt(folder / "delays_ps.txt", table, fmt="%.2f", header="rows: phase 0..3, columns: trim 0..31, ps from d0")

    found = deskew.figures(table)
    found.update(deskew.trim_figures(table))
    spans = table[:, -1] - table[:, 0]
    name, swing = deskew.slowest(swings)
    print(f"vctl = {vctl:.4f}")
    print(f"line_error_ps = {(total - PERIOD) * 1e12:.1f}")
    for key, value in found.items():
        print(f"{key} = {value:.1f}")
    print(f"trim_span_min_ps = {spans.min():.1f}")
    print(f"trim_span_max_ps = {spans.max():.1f}")
    print(f"slowest_swing_ps = {swing * 1e12:.1f}")
    print(f"slowest_swing_share = {swing / (PERIOD / 2):.3f}")
    print(f"vbias = {bias:.4f}")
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
        print(f"cpu_s = {spice.spent():.1f}")  # what the runs before the failure spent
        sys.exit(1)
