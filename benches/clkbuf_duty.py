#!/usr/bin/env python3
"""Clock buffer bench: duty cycle of rx_clkbuf's CMOS clock and its delay from the T line."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.dll import PERIOD, clock_pwl  # noqa: E402
from pirwave import spice  # noqa: E402
from pirwave.waves import crossings, read_wrdata  # noqa: E402

STOP = 12.5e-9
SKIP = 2
PERIODS = 3
PROBES = ["ckt", "ckc", "ck"]


def deck():
    vdd = spice.vdd()
    lines = [
        "Vdd vdd 0 {vdd}",

        "* T and C lines driven as in the DLL benches",
        f"Vt st 0 pwl({clock_pwl(vdd, STOP)})",
        f"Vc sc 0 pwl({clock_pwl(vdd, STOP, invert=True)})",
        "Rt st bt 100",
        "Rc sc bc 100",
        "Xbt1 ct bt vdd 0 sg13g2_buf_2",
        "Xbc1 cc bc vdd 0 sg13g2_buf_2",
        "Xbt2 ckt ct vdd 0 sg13g2_buf_8",
        "Xbc2 ckc cc vdd 0 sg13g2_buf_8",
        "Ct ckt 0 150f",
        "Cc ckc 0 150f",

        "* buffer into the DLL reference input",
        "Xcb ckt ckc ck vdd 0 rx_clkbuf",
        "Xrb1 refb ck vdd 0 sg13g2_inv_1",
        "Xrb2 rin refb vdd 0 sg13g2_inv_4",

        ".control",
        "set num_threads=1",
        f"tran 1p {STOP:.4g} 0 5p",
        "wrdata clkbuf_duty.txt " + " ".join(f"v({name})" for name in PROBES),
        "rusage",
        ".endc",
    ]
    return "\n".join(lines)


def window():
    start = SKIP * PERIOD
    return start, start + PERIODS * PERIOD


def duty(time, value, level, start, stop):
    """Share of [start, stop] that VALUE spends above LEVEL, from interpolated crossings.

    The window must hold whole periods for the share to be the duty cycle. A clock that stops
    switching, a window outside the waveform or a value that is not finite fails.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not time[0] <= start < stop <= time[-1] + 1e-15:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside the waveform")

    edges = [(t, +1) for t in crossings(time, value, level, +1)] + [(t, -1) for t in crossings(time, value, level, -1)]
    edges = sorted(e for e in edges if start < e[0] < stop)
    if sum(d > 0 for _, d in edges) < 2 or sum(d < 0 for _, d in edges) < 2:
        raise ValueError("fewer than two rising and two falling edges in the window")

    high = np.interp(start, time, value) > level
    total, since = 0.0, start
    for t, direction in edges:
        if high:
            total += t - since
        high, since = direction > 0, t
    if high:
        total += stop - since
    return total / (stop - start)


def delay(time, source, target, level, start, stop, direction):
    """Mean delay from each SOURCE edge in [start, stop] to the next TARGET edge of the same direction."""
    begin = crossings(time, source, level, direction)
    end = crossings(time, target, level, direction)
    begin = begin[(begin > start) & (begin < stop)]
    if begin.size == 0:
        raise ValueError("no source edge in the window")
    delays = []
    for t in begin:
        later = end[end > t]
        if later.size == 0:
            raise ValueError("a source edge has no target edge after it")
        delays.append(later[0] - t)
    return float(np.mean(delays))


def main():
    folder = spice.run_folder("clkbuf_duty")
    try:
        log = spice.run("rx_clkbuf duty cycle", deck(), folder, "clkbuf_duty")
        cpu = spice.cpu_seconds(log)
        waves = read_wrdata(folder / "clkbuf_duty.txt", PROBES)
        level = spice.vdd() / 2
        start, stop = window()
        share = duty(waves["time"], waves["ck"], level, start, stop)
        # source edges end half a period early, so the last one still has its target edge in the run
        rise = delay(waves["time"], waves["ckt"], waves["ck"], level, start, stop - PERIOD / 2, +1)
        fall = delay(waves["time"], waves["ckt"], waves["ck"], level, start, stop - PERIOD / 2, -1)
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"clkbuf_duty bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.spent():.1f}")  # what the runs before the failure spent
        return 1

    print(f"duty_pct = {share * 100:.2f}")
    print(f"delay_rise_ps = {rise * 1e12:.1f}")
    print(f"delay_fall_ps = {fall * 1e12:.1f}")
    print(f"delay_ps = {(rise + fall) / 2 * 1e12:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
