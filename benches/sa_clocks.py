#!/usr/bin/env python3
"""SA clock spread: the four sampling clocks of one receive lane at trim 31, on DLL phases, one mismatch sample."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.deskew import line  # noqa: E402
from benches.stage_char import characterise  # noqa: E402
from pirwave import spice  # noqa: E402
from pirwave.sa_clocks import path_delays, spread  # noqa: E402
from pirwave.waves import crossings, read_wrdata  # noqa: E402

PERIOD = 2.5e-9
UI = PERIOD / 4
STOP = 7.6e-9
TRIM = 31
PHASE_CODE = 0
OTHER_LANES = 15


def deck(vctl):
    vdd = spice.vdd()
    lines = [f".include {ROOT}/levels/rx_lane.sp", line(vctl)]

    lines.append("* the other lanes on the spines, as in the lane bench")
    for k in range(4):
        lines += [f"Xspine{k} spine{k} p{k} vdd 0 sg13g2_buf_4 m={OTHER_LANES}",
                  f"Xwspine{k} spine{k} 0 cparasitic c={36 * OTHER_LANES}f"]

    lines.append("* bias replica, codes, divider held in reset")
    lines += ["Xbias vctl vbias vdd 0 dll_bias", "Xwv vbias 0 cparasitic c=20f"]
    lines += [f"Vs{j} sel{j} 0 {vdd if j == PHASE_CODE else 0}" for j in range(4)]
    lines += [f"Vb{i} b{i} 0 {vdd if TRIM >> i & 1 else 0}" for i in range(5)]
    lines += [f"Vrst rstsrc 0 {vdd}", "Rrst rstsrc rst 1k"]

    lines.append("* data held still at the bumps")
    for name, level in (("t", vdd), ("c", 0)):
        lines += [f"Vd{name} {name}src 0 {level}", f"Rd{name} {name}src {name}a 100",
                  f"X{name}1 {name}b {name}a vdd 0 sg13g2_inv_2", f"X{name}2 {name}d {name}b vdd 0 sg13g2_inv_16",
                  f"Xc{name} {name}d vdd 0 bump_esd"]

    lines.append("* lane and its RTL loads")
    lines.append("Xlane td cd p0 p1 p2 p3 vbias sel0 sel1 sel2 sel3 b0 b1 b2 b3 b4 rst "
                 "q0 q1 q2 q3 q4 q5 q6 q7 clk200 vdd 0 rx_lane")
    lines.append("Xclk clkbuf clk200 vdd 0 sg13g2_buf_1")
    lines += [f"Xq{i} qb{i} q{i} vdd 0 sg13g2_inv_1" for i in range(8)]

    names = probes()
    lines += [".control", f"tran 20p {STOP:.4g}", "wrdata sa_clocks.txt " + " ".join(f"v({n})" for n in names),
              "rusage", ".endc"]
    return "\n".join(lines)


def probes():
    return ["d0"] + [f"p{k}" for k in range(4)] + [f"xlane.ck{k}" for k in range(4)]


def mismatch_header(make):
    """Outside signoff, the corner's header with the kit's mismatch models and a fixed seed."""
    def header(folder):
        path = make(folder)
        text = path.read_text()
        text = re.sub(r"(cornerMOS(?:lv|hv)\.lib) (mos_\w+)", r"\1 \2_mismatch", text)
        text = re.sub(r"\.option seed=\d+", f".option seed={SEED}", text)
        path.write_text(text)
        return path
    return header


SEED = 1


def main():
    global SEED
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, help="run folder (default: the bench folder of the corner)")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed for a run outside signoff")
    args = parser.parse_args()
    folder = args.folder or spice.run_folder("sa_clocks")
    if not spice.under_signoff():
        SEED = args.seed
        spice.header = mismatch_header(spice.header)

    vctl, cpu = characterise(folder)
    text = spice.run("SA clocks of one lane at trim 31", deck(vctl), folder, "sa_clocks")
    cpu += spice.cpu_seconds(text)
    waves = read_wrdata(folder / "sa_clocks.txt", probes())

    slots = [(k + PHASE_CODE) % 4 for k in range(4)]
    clocks = [waves[f"xlane.ck{k}"] for k in range(4)]
    level = spice.vdd() / 2
    # the second cycle, because the off unit cells' bottom plates settle over the first
    reference = crossings(waves["time"], waves["d0"], level, 1)
    reference = reference[reference > PERIOD]
    if reference.size == 0:
        raise RuntimeError("no d0 edge in the second cycle")
    start = reference[0] - UI / 2
    own = path_delays(waves["time"], [waves[f"p{slot}"] for slot in slots], clocks, level, start=start)
    common = path_delays(waves["time"], [waves["d0"]] * 4, clocks, level, start=start,
                         spacing=[slot * UI for slot in slots])

    print(f"vctl = {vctl:.4f}")
    for k in range(4):
        print(f"path_sa{k}_ps = {own[k] * 1e12:.1f}")
    print(f"spread_ps = {spread(own) * 1e12:.2f}")
    print(f"spread_from_d0_ps = {spread(common) * 1e12:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError, OSError) as error:
        print(f"sa_clocks bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.spent():.1f}")  # what the runs before the failure spent
        sys.exit(1)
