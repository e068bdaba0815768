#!/usr/bin/env python3
"""Code scan: the whole transistor lane with its code stepped as the sweep steps it, beside the model's verdict."""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from pirwave import characterise, code_scan, model, rxorder, spice  # noqa: E402
from pirwave.characterise import Progress  # noqa: E402
from pirwave.lane_measure import rising_edges, sample_words  # noqa: E402
from pirwave.waves import read_wrdata  # noqa: E402

DECKS = 8
# The first change comes after the lane deck's own settling, then one change every three word-clock
# cycles. The sweep holds a code for nine, but 48 UI leave 32 checked bits a code and keep eight decks
# near 1,700 to 2,000 CPU-s each at slow.
LEAD_UI = 32
DWELL_UI = 48
# Checked bits are those the sweep's credit checks: bits 44 to 171 of the 33 to 175 a code holds,
# counted from the bit launched by the P0 edge under the word-clock edge that sets it (bit 32), so
# 12 UI after that edge to the fourth before the last bit the code holds.
START_UI = 12
END_UI = 4
# room after the last change for its bits to pass the retime and capture and be read
DRAIN_UI = 24
LEAST_BITS = 32
# the code nets reach their level this long after the clock edge that sets them
CODE_SETTLE = 1.5e-9
# P0 to clk200 through the divider, 0.65 ns at slow; a few hundred ps either way still leaves the
# register's inputs a nanosecond from its clock edges
CLOCK_DELAY = 0.5e-9
# trims of the next phase: at least these, and on until the model's window has ended there
NEXT_TRIMS_LEAST = 8
NEXT_FAILS = 3

SELECT_NETS = [f"cdsel{k}" for k in range(4)]
TRIM_NETS = [f"cdtrim{k}" for k in range(5)]


class ScanBenchError(RuntimeError):
    pass


def code_bits(phase, trim):
    return [int(k == phase) for k in range(4)] + [(trim >> k) & 1 for k in range(5)]


def register(lead, codes, switches, volts):
    """Code register of the datapath: kit flops on clk200, their inputs switched half a period off its edges."""
    lines = ["* code register: a kit flop a code bit on clk200, as the datapath's code flops on the word clock",
             "Xcdclk cdclk rclk vbench 0 sg13g2_buf_2"]
    levels = [code_bits(*lead)] + [code_bits(*code) for code in codes]
    for n, net in enumerate(SELECT_NETS + TRIM_NETS):
        points = [(0.0, levels[0][n])]
        for at, before, after in zip(switches, levels, levels[1:]):
            if after[n] != before[n]:
                points += [(at - lane.EDGE / 2, before[n]), (at + lane.EDGE / 2, after[n])]
        lines += [f"V{net} {net}s 0 PWL(" + " ".join(f"{t:.6g} {v * volts:.4g}" for t, v in points) + ")",
                  f"R{net} {net}s {net}r 100", f"X{net}d {net}d {net}r vbench 0 sg13g2_buf_1",
                  f"X{net}f {net}q cdclk {net}d vbench vbench 0 sg13g2_dfrbpq_1",
                  f"X{net}o {net} {net}q vbench 0 sg13g2_buf_2"]
    return lines


def probes(clocks):
    return (["eye"] + [f"v(xrx.{net})" for net in clocks] + [f"v(q{k})" for k in range(8)]
            + ["v(rclk)", "v(vctl)", "v(lock)"] + [f"v(p{k})" for k in range(4)]
            + [f"v({net})" for net in SELECT_NETS + TRIM_NETS])


def deck_stop(count, timing):
    return (LEAD_UI + count * DWELL_UI + DRAIN_UI + 8) * timing.ui


def clock_phase(tables, timing):
    """Where the deck's clk200 edges fall within a period: the P0 edges from the model's clock lane and
    DLL, and CLOCK_DELAY after them."""
    at = model.clock_arrival(tables, 0.0, 0) + tables["dll_p0_ps"]
    return (at * 1e-12 + CLOCK_DELAY) % timing.period


def check_code_nets(waves, lead, codes, setting, volts, timing):
    """Every code net holds each code from shortly after the edge that sets it until the next."""
    time = waves["time"]
    ends = list(setting[1:]) + [setting[-1] + DWELL_UI * timing.ui]
    spans = [(timing.check_start / 2, setting[0], lead)]
    spans += [(begin + CODE_SETTLE, end, code) for begin, end, code in zip(setting, ends, codes)]
    for start, stop, code in spans:
        at = np.linspace(start, stop - 0.1e-9, 24)
        for net, bit in zip(SELECT_NETS + TRIM_NETS, code_bits(*code)):
            level = np.interp(at, time, waves[f"v({net})"])
            if np.any((level > volts / 2) != bool(bit)):
                raise ScanBenchError(f"{net} does not hold phase {code[0]} trim {code[1]} from "
                                     f"{start * 1e9:.2f} to {stop * 1e9:.2f} ns")


def analyse(waves, lead, codes, switches, volts, timing, stop):
    """Bits, errors and offset of each code on one deck, and of its lead-in code as a check of its start."""
    time = waves["time"]
    edges = rising_edges(time, waves["v(rclk)"], volts / 2)
    setting = code_scan.setting_edges(switches, edges, DWELL_UI * timing.ui)
    check_code_nets(waves, lead, codes, setting, volts, timing)

    read = edges[(edges > timing.check_start / 2) & (edges < time[-1] - 2 * lane.HOLD)]
    words, violations = sample_words(time, [waves[f"v(q{k})"] for k in range(8)], read, volts / 2, lane.SETUP,
                                     lane.HOLD)
    phases = [rising_edges(time, waves[f"v(p{k})"], volts / 2) for k in range(4)]
    launch = code_scan.launches(read, phases[0], phases, timing.ui)
    sent = lane.sent_bits(stop, timing)

    # Each window counts from the P0 edge that clocks the clk200 edge setting its code. The deck's
    # first code is checked from half the lane bench's settling, as a check on the deck's start.
    p0 = phases[0]
    clocked = [float(p0[p0 < at][-1]) for at in setting]
    if any(at - edge > timing.period / 2 for at, edge in zip(setting, clocked)):
        raise ScanBenchError("a code-setting clk200 edge lies more than half a period after its P0 edge")
    following = clocked[1:] + [clocked[-1] + DWELL_UI * timing.ui]
    first = float(p0[p0 >= timing.check_start / 2][0])
    windows = [(lead, first, clocked[0], 0)]
    windows += [(code, begin, end, START_UI) for code, begin, end in zip(codes, clocked, following)]
    rows = []
    for (phase, trim), begin, end, allowance in windows:
        received = np.array(rxorder.serial(words.tolist(), phase), dtype=np.int8)
        flags = code_scan.serial_flags(violations, phase)
        mask = code_scan.checked(launch, begin, end, allowance, END_UI, timing.ui)
        index = np.nonzero(mask)[0]
        if index.size == 0:
            raise ScanBenchError(f"no bit of phase {phase} trim {trim} was read")
        # PRBS7 repeats every 127 bits, so the offsets searched span one period around no latency
        offsets = [o for o in range(-63, 64) if 0 <= index.min() + o and index.max() + o < sent.size]
        bits, errors, offset = code_scan.count(received, flags, sent, mask, offsets)
        rows.append({"phase": phase, "trim": trim, "bits": bits, "errors": errors, "offset": offset,
                     "from_ns": (begin + allowance * timing.ui) * 1e9,
                     "to_ns": (end - (END_UI + 1) * timing.ui) * 1e9})
    return rows[0], rows[1:], setting


def run_deck(number, run, folder, includes, clocks, state, shift, phase, volts, timing, progress, reuse=False):
    lead, codes = run["lead"], run["codes"]
    stop = deck_stop(len(codes), timing)
    switches = code_scan.switch_times(len(codes), LEAD_UI * timing.ui, DWELL_UI * timing.ui, phase, timing.period)
    names = probes(clocks)
    span = f"phase {codes[0][0]} trim {codes[0][1]} to phase {codes[-1][0]} trim {codes[-1][1]}"
    title = f"pirwave code scan, deck {number}, {span}"
    deck_folder = Path(folder) / f"deck{number}"
    sources = register(lead, codes, switches, volts)

    def simulate():
        body = lane.lane_deck(list(includes) + sources, names, lead[0], lead[1], stop, state, shift, volts,
                              "scan.dat", timing, code=(SELECT_NETS, TRIM_NETS))
        log = spice.run(title, body, deck_folder, "scan")
        return log, spice.cpu_seconds(log)

    def simulated():
        # the deck already run must be this plan's: same title and the same code register sources
        deck = (deck_folder / "scan.sp").read_text().splitlines()
        if deck[:1] != [title] or not set(line for line in sources if line.startswith("V")) <= set(deck):
            raise ScanBenchError(f"{deck_folder / 'scan.sp'} is not deck {number} of this scan")
        log = (deck_folder / "scan.log").read_text(errors="replace")
        return log, spice.cpu_seconds(log)

    if reuse:
        _, cpu = progress.step(f"deck {number}, {len(codes)} codes, {span}, as simulated before", simulated)
    else:
        _, cpu = progress.step(f"deck {number}, {len(codes)} codes, {span}", simulate)
    waves = read_wrdata(deck_folder / "scan.dat", names)
    if waves["time"][-1] < stop * 0.999:
        raise ScanBenchError(f"deck {number} stopped at {waves['time'][-1]:.3g} s")
    start, rows, setting = analyse(waves, lead, codes, switches, volts, timing, stop)
    for row, at in zip(rows, setting):
        row.update(deck=number, set_ns=at * 1e9)
    start.update(deck=number)
    return {"deck": number, "lead": start, "rows": rows, "cpu_s": cpu}


def next_trims(tables, phase):
    """Trims of the next phase to scan: NEXT_TRIMS_LEAST or more, until the model's window has ended there.

    The window ends on NEXT_FAILS failing trims in a row, or on a failing run that passes again.
    """
    following = (phase + 1) % 4
    fails, failed = 0, False
    for trim in range(tables["trim_steps_per_ui"]):
        if trim >= NEXT_TRIMS_LEAST and (fails >= NEXT_FAILS or (failed and fails == 0)):
            return trim
        passes = model.code_errors(tables, following, trim)[0] == 0
        fails = 0 if passes else fails + 1
        failed = failed or not passes
    return tables["trim_steps_per_ui"]


def plot(rows, title, paths):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    x = np.arange(len(rows))
    top = max(row["bits"] for row in rows)
    figure, axes = plt.subplots(figsize=(7.0, 3.2), dpi=100)
    axes.bar(x, [row["bits"] for row in rows], color="tab:blue", alpha=0.35, label="bits checked")
    axes.bar(x, [row["errors"] for row in rows], color="tab:red", label="bit errors")

    # verdict strips: the model's window above the lane's
    for level, key in ((top + 6, "model"), (top + 3, "lane")):
        colours = ["tab:green" if row[key] == "pass" else "tab:red" for row in rows]
        axes.scatter(x, np.full(len(rows), level), c=colours, marker="s", s=18)
        axes.text(-1.0, level, key, ha="right", va="center", fontsize=7)
    axes.set_ylim(0, top + 9)
    axes.set_xlim(-4, len(rows))
    axes.set_xticks(x)
    axes.set_xticklabels([f"{row['phase']}.{row['trim']}" for row in rows], rotation=90, fontsize=6)
    axes.set_xlabel("phase.trim in sweep order; squares: the verdict of each code, green a pass", fontsize=7)
    axes.set_ylabel("bits")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path)
    plt.close(figure)


def table_lines(rows):
    lines = [f"{'deck':>4} {'phase':>5} {'trim':>4} {'bits':>5} {'errors':>6} {'offset':>6} "
             f"{'model errors':>12} {'lane':>5} {'model':>5}"]
    for row in rows:
        lines.append(f"{row['deck']:>4} {row['phase']:>5} {row['trim']:>4} {row['bits']:>5} {row['errors']:>6} "
                     f"{row['offset']:>6} {row['model_errors']:>5} of {row['model_bits']:<4} {row['lane']:>5} "
                     f"{row['model']:>5}")
    return lines


def span(text):
    try:
        first, last = (int(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError("a span of the scan is FIRST:STOP") from None
    if not 0 <= first < last:
        raise argparse.ArgumentTypeError("a span runs from FIRST to a later STOP")
    return first, last


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default build/runs/code_scan/CORNER)")
    parser.add_argument("--phase", type=int, default=0, choices=range(4), help="phase whose every trim is scanned")
    parser.add_argument("--decks", type=int, default=DECKS, help="decks side by side, one ngspice each")
    parser.add_argument("--span", type=span, help="only codes FIRST to STOP-1 of the sweep order (a short run)")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the decks this scan already simulated in the folder, without ngspice")
    options = parser.parse_args()
    corner = spice.corner_name()
    folder = Path(options.folder or ROOT / "build" / "runs" / "code_scan" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    timing = lane.Timing(lane.RATE_GBPS)
    volts = spice.vdd()
    began = time.monotonic()
    progress = Progress(f"code_scan {corner}")
    cpu = {}

    # the model at this corner, from this run's own characterisation
    if options.reuse:
        tables = model.load_tables(folder / "tables.json")
    else:
        tables = characterise.characterise(folder / "model", jobs=lane.model_jobs(), ui_ps=timing.ui_ps,
                                           progress=progress)
        model.save_tables(tables, folder / "tables.json")
    cpu["model"] = float(tables["cpu_s"])
    steps = tables["trim_steps_per_ui"]
    codes = code_scan.sweep_order(options.phase, steps, next_trims(tables, options.phase))
    if options.span:
        codes = codes[options.span[0]:options.span[1]]
        if not codes:
            raise ScanBenchError("the span holds no code of the scan")
    runs = code_scan.split(codes, options.decks)
    progress.say(f"{len(codes)} codes in sweep order ({steps} steps a UI) on {len(runs)} decks")

    # the lane deck's own start, once for every deck
    clocks = lane.sense_clocks()
    phase = clock_phase(tables, timing)
    if options.reuse:
        includes, state, shift = (), None, None
    else:
        includes = lane.block_includes(spice.netlist(folder).read_text())
        vctl = float(tables["stage_vctl_v"])
        shift, cpu["launch"] = progress.step("launch pass", lane.neighbour_shift, folder, includes, volts, timing)
        (_, state), cpu["dll_start"] = progress.step("DLL start decks", lane.dll_start, folder, vctl, volts, timing)
        longest = max(deck_stop(len(run["codes"]), timing) for run in runs)
        rest, cpu["clock_rest"] = progress.step("clock lane at rest", lane.clock_state, folder, includes, longest,
                                                shift, volts, timing)
        state = {**rest, **state}

    def one(number):
        return run_deck(number, runs[number], folder, includes, clocks, state, shift, phase, volts, timing, progress,
                        options.reuse)

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        results = list(pool.map(one, range(len(runs))))
    for result in results:
        cpu[f"deck{result['deck']}"] = result["cpu_s"]
    record = folder / "cpu.json"
    if options.reuse:
        # ngspice's own logs of the start decks are overwritten within the run, so the run keeps its figures
        if not record.is_file():
            raise ScanBenchError(f"no CPU record {record} of the decks simulated before")
        cpu = {name: float(value) for name, value in json.loads(record.read_text()).items()}
    else:
        record.write_text(json.dumps(cpu, indent=1) + "\n")

    # beside the model
    rows = []
    for result in results:
        for row in result["rows"]:
            errors, compared = model.code_errors(tables, row["phase"], row["trim"])
            rows.append(dict(row, model_errors=errors, model_bits=compared))
    verdicts, differences = code_scan.compare(rows, LEAST_BITS)
    starts = [result["lead"] for result in results]

    summary = {
        "corner": corner, "phase": options.phase, "steps_per_ui": steps, "codes": len(codes), "decks": len(runs),
        "lead_ui": LEAD_UI, "dwell_ui": DWELL_UI, "checked_from_ui": START_UI, "checked_until_ui_before_next": END_UI,
        "decks_simulated_before": options.reuse,
        "rows": verdicts, "lead_in": starts, "cpu_s": cpu, "cpu_s_total": sum(cpu.values()),
        "differences": [{key: row[key] for key in ("phase", "trim", "errors", "model_errors", "lane", "model")}
                        for row in differences],
    }
    (folder / "results.json").write_text(json.dumps(summary, indent=1) + "\n")
    text = table_lines(verdicts)
    text += [f"deck {start['deck']} lead-in, phase {start['phase']} trim {start['trim']}: "
             f"{start['errors']} errors in {start['bits']} bits" for start in starts]
    if differences:
        text += [f"differs: phase {row['phase']} trim {row['trim']}, lane {row['lane']} ({row['errors']} errors), "
                 f"model {row['model']} ({row['model_errors']} errors)" for row in differences]
    else:
        text.append("the lane and the model agree on every code")
    (folder / "results.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))

    paths = [folder / f"code_scan_{corner}.png"]
    if corner == "slow" and not options.span and not spice.under_signoff():
        paths.append(ROOT / "doc" / "plots" / "code_scan.png")
    plot(verdicts, f"code scan at {corner}: whole transistor lane, code stepped every {DWELL_UI} UI, "
         f"{len(runs)} decks", paths)

    progress.say(f"done, {sum(cpu.values()):.0f} CPU-s of ngspice in {time.monotonic() - began:.0f} s")
    for name, value in cpu.items():
        print(f"cpu_s_{name} = {value:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    missed = [row for row in differences if row["lane"] == "fail"]
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError, ImportError) as failure:
        print(f"code scan bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
