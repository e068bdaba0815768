#!/usr/bin/env python3
"""DLL stage characterisation: delay of one dll_stage in a chain of four, and the vctl for 625 ps."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pirwave import spice  # noqa: E402
from pirwave.waves import crossings, read_wrdata  # noqa: E402

TARGET = 625e-12
PERIOD = 2.5e-9
PHASES = ["ck", "p0", "p1", "p2", "p3"]


def chain_deck(vctls, supply="{vdd}", stop=9e-9):
    """Four stages from a real 400 MHz clock, one transient for each vctl, every output loaded like the DLL."""
    lines = [
        "Vdd vdd 0 {}".format(supply),
        "Vss vss 0 0",
        "Vc vctl 0 {}".format(vctls[0]),
        f"Vin src 0 PULSE(0 {{vdd}} 0.5n 40p 40p {PERIOD / 2 - 40e-12:.4g} {PERIOD:.4g})",
        "Rin src srcr 100",
        "Xd0 ckb srcr vdd vss sg13g2_inv_4",
        "Xd1 ck ckb vdd vss sg13g2_inv_4",
    ]
    # each tap is loaded as in the DLL: next stage, spine driver and its inv_8, detector buffer pair, wire
    nets = ["ck", "p0", "p1", "p2", "p3", "p4"]
    for k in range(5):
        lines.append(f"Xs{k} {nets[k]} {nets[k + 1]} vctl vdd vss dll_stage")
    for k in range(1, 5):
        lines.append(f"Xa{k} s{k} {nets[k]} vdd vss sg13g2_inv_4")
        lines.append(f"Xb{k} b{k} s{k} vdd vss sg13g2_inv_16")
        lines.append(f"Xl{k} l{k} {nets[k]} vdd vss sg13g2_inv_1")
        lines.append(f"Xm{k} m{k} l{k} vdd vss sg13g2_inv_1")
        lines.append(f"Xw{k} {nets[k]} vss cparasitic c=3f")
    lines.append(".control")
    for k, v in enumerate(vctls):
        lines += [f"alter vc dc = {v}", f"tran 10p {stop:.4g}", f"wrdata chain_{k}.txt " + " ".join(f"v({n})" for n in PHASES)]
    lines += ["rusage", ".endc"]
    return "\n".join(lines)


def stage_delays(waves, level, start=2.5e-9):
    """Mean rising and falling delay of the middle stages (p0 to p3), following one edge down the chain."""
    time = waves["time"]
    result = []
    for direction in (1, -1):
        edges = {n: crossings(time, waves[n], level, direction) for n in PHASES}
        moment = edges["p0"][edges["p0"] > start]
        if moment.size == 0:
            raise RuntimeError("no clock edge reached p0")
        t = moment[0]
        steps = []
        for n in PHASES[2:]:
            later = edges[n][edges[n] > t]
            if later.size == 0:
                raise RuntimeError(f"the edge was lost before {n}")
            steps.append(later[0] - t)
            t = later[0]
        result.append(float(np.mean(steps)))
    return tuple(result)


def sweep(vctls, folder, name="chain", supply="{vdd}", stop=9e-9, lost=False):
    """Rising and falling stage delay at each vctl, from one ngspice run.

    With lost=True a vctl whose edge dies in the chain gives an infinite delay instead of failing,
    because the search grid reaches below the starvers' threshold at the slow corner.
    """
    level = spice.vdd() / 2
    text = spice.run("dll_stage chain of four", chain_deck(list(vctls), supply, stop), folder, name)
    delays = []
    for k in range(len(vctls)):
        waves = read_wrdata(Path(folder) / f"chain_{k}.txt", PHASES)
        try:
            delays.append(stage_delays(waves, level))
        except RuntimeError:
            if not lost:
                raise
            delays.append((np.inf, np.inf))
    return np.array(delays), text


def characterise(folder=None, target=TARGET):
    """The vctl (V) at which one stage of the chain gives TARGET on its rising edge, and the CPU seconds spent."""
    folder = Path(folder) if folder else spice.run_folder("stage_char")
    grid = np.array([0.5, 0.55, 0.62, 0.7, 0.78, 0.85, 0.95])
    delays, text = sweep(grid, folder, "coarse", lost=True)
    cpu = spice.cpu_seconds(text)
    rising = delays[:, 0]
    above = np.nonzero(rising > target)[0]
    if above.size == 0 or above[-1] + 1 >= grid.size or not rising[above[-1] + 1] < target:
        raise RuntimeError(f"{target * 1e12:.0f} ps is not bracketed by {', '.join(f'{d * 1e12:.0f}' for d in rising)} ps")
    # delay falls monotonically with vctl; interpolate in log delay between the bracketing points
    # (a lost edge counts as twice the target there), then refine once
    k = above[-1]
    slow_end = min(rising[k], 2 * target)
    guess = float(np.interp(np.log(target), np.log([rising[k + 1], slow_end]), [grid[k + 1], grid[k]]))
    near = np.array([guess - 0.01, guess + 0.01])
    delays, text = sweep(near, folder, "fine")
    cpu += spice.cpu_seconds(text)
    return float(np.interp(np.log(target), np.log(delays[::-1, 0]), near[::-1])), cpu


def vctl_for_625ps(folder=None):
    """The vctl (V) at which one stage of the chain gives 625 ps on its rising edge, at the current corner."""
    return characterise(folder)[0]


def main(folder=None):
    folder = Path(folder) if folder else spice.run_folder("stage_char")
    vctl, cpu = characterise(folder)
    print(f"vctl_625 = {vctl:.4f}")
    grid = [vctl, 0.55, 0.6, 0.7, 0.8, 1.0, spice.vdd()]
    delays, text = sweep(grid, folder, "table", lost=True)
    cpu += spice.cpu_seconds(text)
    rising, falling = delays[0]
    print(f"stage_rise_ps = {rising * 1e12:.1f}")
    print(f"stage_fall_ps = {falling * 1e12:.1f}")
    for v, (r, f) in zip(grid[1:], delays[1:]):
        if np.isfinite(r):
            print(f"chain_ps_at_{round(v * 1000):04d}mv = {4 * r * 1e12:.0f}")
    # supply rejection: vdd 1 % up with vctl held
    step, text = sweep([vctl], folder, "supply", supply=f"{{1.01*vdd}}")
    cpu += spice.cpu_seconds(text)
    print(f"supply_sens_pct_per_pct = {(step[0, 0] / rising - 1) * 100:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else None))
    except (spice.SpiceError, RuntimeError, ValueError, OSError) as error:
        print(f"stage characterisation failed: {error}", file=sys.stderr)
        sys.exit(1)
