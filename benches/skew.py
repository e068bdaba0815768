"""Skew deck: T and C launched at least 60 ps apart through four segments and their surfing pairs."""

import argparse
import sys

import numpy as np

from pirwave import spice
from pirwave.prbs import prbs7
from pirwave.skew import delays, edges, launched, pair_lines, worst_skew
from pirwave.waves import read_wrdata

UI = 625e-12
BITS = 48
SETTLE_BITS = 6
LEAD = 1e-9
EDGE = 40e-12
ROUTE = spice.ROOT / "levels" / "route.sp"

PROBES = ["tin", "cin", "xroute.t1", "xroute.c1", "xroute.t2", "xroute.c2", "xroute.t3", "xroute.c3",
          "tout", "cout", "ain", "acin", "i(vroute)"]


def pwl(bits, high):
    """PWL points for BITS at one UI each, starting at LEAD, with EDGE-long ramps."""
    bits = [int(b) for b in bits]
    points = [(0.0, bits[0] * high)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = LEAD + k * UI
            points += [(t, bits[k - 1] * high), (t + EDGE, bits[k] * high)]
    return " ".join(f"{t * 1e12:.1f}p {v:g}" for t, v in points)


def body(route=ROUTE, stop=None):
    high = spice.vdd()
    stop = stop or LEAD + BITS * UI
    data = prbs7(BITS)
    aggressor = prbs7(BITS, seed=0x2B)
    return f"""
.include {route}

Vdd vdd 0 {{vdd}}
Vroute vroute 0 {{vdd}}

* data and aggressor patterns through real source impedance
Vdata data_src 0 PWL({pwl(data, high)})
Vaggr aggr_src 0 PWL({pwl(aggressor, high)})
Rdata data_src data 100
Raggr aggr_src aggr 100
Xin_d data_n data vdd 0 sg13g2_inv_2
Xin_a aggr_n aggr vdd 0 sg13g2_inv_2

* T path: one inverter
Xt_pre t_pre data_n vdd 0 sg13g2_inv_2
Xt_drv t_pre tin vdd 0 tx_driver

* C path: one inverter more, behind a poly resistor, for the launch skew
Xc_slow c_slow data_n vdd 0 sg13g2_inv_2
Xc_res c_slow c_rc 0 rppd w=0.5u l=8u  * 4.2 kohm into the next gate gives most of the 60 ps and tracks corners less than a gate
Xc_pre c_pre c_rc vdd 0 sg13g2_inv_2
Xc_drv c_pre cin vdd 0 tx_driver

* aggressor lane, launched with its TX's own one-inverter skew
Xa_pre a_pre aggr_n vdd 0 sg13g2_inv_2
Xa_drv a_pre ain vdd 0 tx_driver
Xac_mid ac_mid aggr_n vdd 0 sg13g2_inv_2
Xac_pre ac_pre ac_mid vdd 0 sg13g2_inv_2
Xac_drv ac_pre acin vdd 0 tx_driver

* microbumps at both ends
Xb_tin tin vdd 0 bump_esd
Xb_cin cin vdd 0 bump_esd
Xb_ain ain vdd 0 bump_esd
Xb_acin acin vdd 0 bump_esd
Xb_tout tout vdd 0 bump_esd
Xb_cout cout vdd 0 bump_esd
Xb_aout aout vdd 0 bump_esd
Xb_acout acout vdd 0 bump_esd

Xroute tin cin ain acin tout cout aout acout vroute 0 route

* four sense-amplifier inputs and their spine at the RX end of each line
Xsa_t tout 0 cparasitic c=60f
Xsa_c cout 0 cparasitic c=60f
Xsa_a aout 0 cparasitic c=60f
Xsa_ac acout 0 cparasitic c=60f

.control
set num_threads=1
tran 5p {stop * 1e9:.4f}n 0 5p
rusage
wrdata skew.dat {" ".join(p if p.startswith("i(") else f"v({p})" for p in PROBES)}
.endc
"""


def measure(folder, low, high):
    """Figures from the waveform file in FOLDER, over [low, high]."""
    names = [p.replace("xroute.", "") for p in PROBES]
    waves = read_wrdata(folder / "skew.dat", names)
    time = waves["time"]
    level = spice.vdd() / 2
    line = {n: edges(time, waves[n], level) for n in names if not n.startswith("i(")}

    # launch at the first segment input
    t_true, t_comp = pair_lines(line["tin"], line["cin"], UI / 2, low, high)
    mean, least = launched(t_true, t_comp)
    figures = {"launched_ps": mean * 1e12, "launched_min_ps": least * 1e12}

    # surfing, pair by pair, ending at the fourth segment's pair output
    for k, (t, c) in enumerate([("t1", "c1"), ("t2", "c2"), ("t3", "c3"), ("tout", "cout")], 1):
        pairs = pair_lines(line[t], line[c], UI / 2, low, high)
        figures["skew_out_ps" if k == 4 else f"skew_pair{k}_ps"] = worst_skew(*pairs) * 1e12

    # segment plus pair, over the two middle segments; the max is the slowest edge across both, halved
    middle = np.concatenate([delays(line[a], line[b], False, UI, low, high) for a, b in [("t1", "t3"), ("c1", "c3")]])
    figures["segment_delay_ps"] = np.mean(middle) / 2 * 1e12
    figures["segment_delay_max_ps"] = np.max(middle) / 2 * 1e12

    # route supply energy, shared over its eight pairs by their input transitions
    span = (time >= low) & (time <= high)
    energy = -np.trapezoid(waves["i(vroute)"][span], time[span]) * spice.vdd()
    count = sum(np.count_nonzero((line[n][0] >= low) & (line[n][0] <= high)) for n in ("tin", "ain"))
    if count == 0:
        raise ValueError("no transitions in the span")
    figures["energy_pair_fj"] = energy / (4 * count) * 1e15
    return figures


def run(folder=None, route=ROUTE, schematic_cells=()):
    folder = folder or spice.run_folder("skew")
    stop = LEAD + BITS * UI
    log = spice.run("skew deck: launched T/C skew through four surfing segments", body(route, stop), folder, "skew",
                    schematic_cells=schematic_cells)
    figures = measure(folder, LEAD + SETTLE_BITS * UI, stop - UI)
    figures["cpu_s"] = spice.cpu_seconds(log)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic-cells", default="",
                        help="blocks that the configuration does not list, taken from cells/ (the drawn pair's bench)")
    args = parser.parse_args()
    cells = [c for c in args.schematic_cells.split(",") if c]
    try:
        figures = run(schematic_cells=cells)
    except (spice.SpiceError, ValueError, OSError) as problem:
        print(f"skew bench failed: {problem}", file=sys.stderr)
        print(f"cpu_s = {spice.spent():.1f}")  # what the runs before the failure spent
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
