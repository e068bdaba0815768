#!/usr/bin/env python3
"""Link budget at tt, slow and fast: model tables, the logic's trained code, budget terms, bathtub, error-rate
estimate and plots."""

import argparse
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirwave import budget, characterise, model, rxorder, spice  # noqa: E402
from pirwave.prbs import prbs7  # noqa: E402
from pirwave.ripple import RIPPLE_MV  # noqa: E402
from tb import runner, sweep_trace  # noqa: E402

CORNERS = ("tt", "slow", "fast")
UI = budget.UI_PS

# Figures quoted from other runs, each with its source. "CI" is the last clean-clone signoff run,
# whose lane benches carry the drawn pair extracted and the shielded clock (132 bits, no error).
EYE_SA_PS = {"tt": 567.5, "slow": 535.5, "fast": 587.4}
# lane, CI: peak to peak of each SA's clock edge against the data, worst SA
CLOCK_WANDER_PS = {"tt": 7.5, "slow": 12.5, "fast": 8.2}
# lane, CI: trained code's SA clock edges against the model's for the same code, worst SA
POSITION_ERROR_PS = {"tt": 3.6, "slow": 3.9, "fast": 5.6}
# rx_sa bench, hand runs on the schematic
SA_APERTURE_PS = {"tt": 18.5, "slow": 26.5, "fast": 14.2}
# deskew bench, CI: largest trim step
TRIM_STEP_PS = {"tt": 31.5, "slow": 36.0, "fast": 32.4}
# dll bench at slow, five mismatch samples, CI, schematic: worst phase error
DLL_PHASE_ERROR_DEG = 3.26
# sa_clocks bench at slow, five mismatch samples, CI: worst spread of a lane's four SA clocks at one code
TRIM_SPREAD_PS = 34.3
# make noise at each corner, schematic pair: rms jitter of one route and of the SA clock path (P3 tap)
RJ_FS = {"tt": (121.2, 3225.0), "slow": (206.3, 3282.0), "fast": (72.13, 3462.0)}

# bathtub grid and the model runs
OFFSET_STEP_PS = 0.5
LONG_WORDS = 1000
TARGET_BER = 1e-12


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class RecordingLane(model.LaneModel):
    """A LaneModel that keeps every sampling instant it takes, by SA."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.instants = {k: [] for k in range(model.PHASES)}

    def sampling_instant(self, base_ps, sense_amplifier, phase, trim):
        at = super().sampling_instant(base_ps, sense_amplifier, phase, trim)
        self.instants[sense_amplifier].append(at)
        return at


def lane_run(tables, phase, trim, words, supply_noise_mv=0.0, jitter_ps=0.0, seed=1):
    """(errors, compared, lane) of PRBS7 through one model lane at one code, as model.code_errors does,
    with the supply allowance and random jitter of LaneModel."""
    word = 8 * tables["ui_ps"]
    clock = model.ClockModel(tables)
    link = RecordingLane(tables, seed=seed, clock=clock, supply_noise_mv=supply_noise_mv, jitter_ps=jitter_ps)
    lock_words = int(math.ceil(1000.0 * tables["dll_settle_ns"] / word)) + 2
    settle_words = 8
    total = lock_words + settle_words + words + 4
    sent = [int(b) for b in prbs7(8 * total, seed=0x33)]
    clock.start(0.0, 0)
    for w in range(total):
        at = w * word
        link.send(at, sum(b << k for k, b in enumerate(sent[8 * w:8 * w + 8])))
        clock.send(at, 0b0011_0011)
    edges = clock.p0_edges((lock_words + settle_words) * word, total * word)[::2][:words]
    received = []
    for at in edges:
        q = link.receive(at, phase, trim)
        received.append([(q >> k) & 1 for k in range(8)])
    stream = rxorder.serial(received, phase)
    if len(stream) < 128:
        raise budget.BudgetError("too few bits from the model lane")

    # align on the first 128 bits, then count every bit
    head = stream[:128]
    offset = min(range(len(sent) - len(stream)),
                 key=lambda o: sum(a != b for a, b in zip(head, sent[o:o + 128])))
    errors = sum(a != b for a, b in zip(stream, sent[offset:offset + len(stream)]))
    return errors, len(stream), link


def sampling_offsets(link, centre, ui=UI):
    """Mean sampling instant of each SA, folded at the UI about the data edges' centre, in ps."""
    offsets = []
    for k in range(model.PHASES):
        instants = np.asarray(link.instants[k], dtype=float)
        if instants.size == 0:
            raise budget.BudgetError(f"SA {k} never sampled")
        folded = (instants - centre) % ui
        offsets.append(float(np.mean(folded)))
    return offsets


def terms_for(corner, tables, rj_route_fs, rj_clock_fs):
    """The budget terms of one corner, each a dict: name, value_ps, kind, source."""
    aperture = SA_APERTURE_PS[corner]
    if aperture is None:
        raise budget.BudgetError(f"no SA aperture for {corner}")
    sigma_ps = budget.rss([rj_route_fs, rj_route_fs, rj_clock_fs]) * 1e-3
    supply = 2 * RIPPLE_MV * tables["trim_supply_ps_per_mv"]
    return [
        dict(name="data eye closure at the SA input (launch spread, ISI, aggressor crosstalk, T/C skew)",
             value_ps=UI - EYE_SA_PS[corner], kind=budget.DETERMINISTIC, source="lane bench, CI, extracted"),
        dict(name="sampling clock wander against the data (peak to peak)", value_ps=CLOCK_WANDER_PS[corner],
             kind=budget.DETERMINISTIC, source="lane bench, CI, extracted"),
        dict(name="sampling place, lane against model (twice the position error)",
             value_ps=2 * abs(POSITION_ERROR_PS[corner]), kind=budget.DETERMINISTIC,
             source="lane bench, CI, extracted"),
        dict(name="DLL phase error", value_ps=DLL_PHASE_ERROR_DEG / 360 * 4 * UI, kind=budget.DETERMINISTIC,
             source="dll bench, slow, 5 samples, schematic"),
        dict(name="trim quantisation (half the largest step)", value_ps=TRIM_STEP_PS[corner] / 2,
             kind=budget.DETERMINISTIC, source="deskew bench, CI, schematic"),
        dict(name="trim mismatch (spread of a lane's four SA clocks)", value_ps=TRIM_SPREAD_PS,
             kind=budget.DETERMINISTIC, source="sa_clocks bench, slow, 5 samples, CI, schematic"),
        dict(name="SA aperture", value_ps=aperture, kind=budget.DETERMINISTIC, source="rx_sa bench, hand runs, schematic"),
        dict(name=f"supply ripple, +-{RIPPLE_MV:g} mV on the clock path", value_ps=supply, kind=budget.DETERMINISTIC,
             source="model tables (trim deck), this run, schematic"),
        dict(name="random jitter, sigma (two routes and the clock path)", value_ps=sigma_ps, kind=budget.RANDOM,
             source="noise bench, hand run, schematic pair"),
    ]


def corner_tables(corner, folder, jobs):
    """Model tables of one corner, characterised into FOLDER and saved there as tables.json."""
    os.environ["PIRWAVE_CORNER"] = corner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tables = characterise.characterise(folder / "model", jobs=jobs,
                                       generated_by=f"benches/budget.py at corner {corner}")
    model.save_tables(tables, folder / "tables.json")
    return tables


def trained(tables_path, folder):
    """(lane 0's code, lane 0's trace) from the training logic run on the link model with these tables."""
    result = runner.train(tables_path, folder)
    if not result["passed"] or result["phase"] is None:
        raise budget.BudgetError(f"the logic did not train on {tables_path}: {'; '.join(result['messages'])}")
    if result["trace"] is None:
        raise budget.BudgetError(f"the logic finished no sweep on {tables_path}")
    return (result["phase"][0], result["trim"][0]), result["trace"]


def corner_run(corner, folder, jobs):
    tables = corner_tables(corner, folder, jobs)
    code, trace = trained(Path(folder) / "tables.json", Path(folder) / "logic")
    return evaluate(corner, tables, folder, code, trace)


def evaluate(corner, tables, folder, code, trace):
    """Figures and details of one corner from its model tables, at the code the logic chose for lane 0."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    rj_route, rj_clock = RJ_FS[corner]
    if rj_route is None or rj_clock is None:
        raise budget.BudgetError(f"no random jitter stated for {corner}")
    sigma = budget.rss([rj_route, rj_route, rj_clock]) * 1e-3
    supply_side = RIPPLE_MV * tables["trim_supply_ps_per_mv"]

    phase, trim = code

    # eye and a long lane run, without and with the stated ripple
    eye = model.eye_width_ps(tables)
    eye_ripple = model.eye_width_ps(tables, supply_noise_mv=RIPPLE_MV)
    eye_all = model.eye_width_ps(tables, jitter_ps=sigma, supply_noise_mv=RIPPLE_MV)
    quiet_errors, compared, link = lane_run(tables, phase, trim, LONG_WORDS)
    ripple_errors, _, _ = lane_run(tables, phase, trim, LONG_WORDS, supply_noise_mv=RIPPLE_MV)
    both_errors, _, _ = lane_run(tables, phase, trim, LONG_WORDS, supply_noise_mv=RIPPLE_MV, jitter_ps=sigma)

    # bathtub of the model's edges with Gaussian jitter and the supply allowance on each wall
    arrivals = model.edge_arrivals(tables, bits=1016)
    wall = tables["edge_band_ps"] / 2 + supply_side
    offsets = np.arange(-0.1 * UI, 1.1 * UI + OFFSET_STEP_PS / 2, OFFSET_STEP_PS)
    logs, centre = budget.log10_bathtub(offsets, arrivals, sigma, spread_ps=wall)
    opening = budget.opening_at(offsets, 10.0 ** np.maximum(logs, -300.0), TARGET_BER)
    # An SA decides wrong when an edge falls inside its setup-to-hold window. The sampling-clock errors
    # that the model leaves out move each window toward either wall.
    sampled = sampling_offsets(link, centre)
    windows = [x + (tables["sa_hold_ps"] - tables["sa_setup_ps"]) / 2 for x in sampled]
    moved = (CLOCK_WANDER_PS[corner] / 2 + abs(POSITION_ERROR_PS[corner]) + DLL_PHASE_ERROR_DEG / 360 * 4 * UI
             + TRIM_SPREAD_PS)
    ber = []
    for x in sampled:
        either, _ = budget.log10_bathtub([x - moved, x + moved], arrivals, sigma, spread_ps=wall,
                                         setup_ps=tables["sa_setup_ps"], hold_ps=tables["sa_hold_ps"])
        ber.append(max(either))

    terms = terms_for(corner, tables, rj_route, rj_clock)
    closure, linear, random_ps = budget.total_ps(terms)
    figures = {
        "eye_model_ps": eye, "eye_model_ripple_ps": eye_ripple, "eye_model_ripple_rj_ps": eye_all,
        "trim_supply_ps_per_mv": tables["trim_supply_ps_per_mv"],
        "phase_code": phase, "trim_code": trim,
        "model_bits": compared, "model_errors": quiet_errors, "model_errors_ripple": ripple_errors,
        "model_errors_ripple_rj": both_errors,
        "rj_sigma_ps": sigma, "bathtub_opening_1e12_ps": opening,
        "sampling_moved_ps": moved, "ber_estimate_log10": max(ber),
        "budget_deterministic_ps": linear, "budget_random_ps": random_ps, "budget_closure_ps": closure,
        "budget_eye_left_ps": UI - closure, "budget_margin_ps": budget.margin_ps(closure),
        "cpu_s_model": float(tables["cpu_s"]),
    }
    detail = {"corner": corner, "figures": figures, "terms": terms, "sampling_offsets_ps": sampled,
              "window_centres_ps": windows,
              "ber_log10_by_sa": ber, "trace": trace,
              "bathtub": {"offsets_ps": offsets.tolist(), "log10_rates": logs}}
    (folder / "budget.json").write_text(json.dumps(detail, indent=1) + "\n")
    return figures, detail


def plot_bathtub(details, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        d = details[corner]
        offsets = np.asarray(d["bathtub"]["offsets_ps"]) / UI
        rates = 10.0 ** np.maximum(np.asarray(d["bathtub"]["log10_rates"]), -300.0)
        axis.semilogy(offsets, rates, style, color="k", label=corner)
        for x in d["window_centres_ps"]:
            axis.axvline(x / UI, color="0.7", linestyle=style, linewidth=0.8)
    axis.axhline(TARGET_BER, color="tab:red", linewidth=0.8)
    axis.set_ylim(1e-40, 1)
    axis.set_xlim(-0.1, 1.1)
    axis.set_xlabel("sampling offset from the mean data edge (UI)")
    axis.set_ylabel("bit error rate, estimate")
    axis.legend(fontsize=8, loc="lower center")
    axis.grid(True, alpha=0.3)
    axis.set_title("Bathtub from the link model with the stated jitter and ripple\n"
                   "make budget (model on schematic blocks); grey: centres of the four SA windows", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def plot_trace(trace, chosen, path, command):
    """Pass or fail of every code and position of a lane's sweep as the logic credited them, CHOSEN marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch

    index = sweep_trace.chosen_index(trace, *chosen)
    codes = trace["codes"]
    steps = trace["steps"]
    colour = {True: "k", False: "0.85"}

    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.bar(np.arange(len(codes)), 0.8, bottom=1.1, width=1.0, color=[colour[c["code_pass"]] for c in codes])

    # a position's cell spans its codes, and its verdict comes with the last of them
    first = {}
    for k, c in enumerate(codes):
        first.setdefault(c["position"], k)
        if c["position_pass"] is not None:
            start = first[c["position"]]
            axis.bar(start - 0.5, 0.8, bottom=0.1, width=k - start + 1, align="edge",
                     color=colour[c["position_pass"]])

    # where each phase's canonical codes begin
    for k, c in enumerate(codes):
        if not c["dup"] and c["position"] % steps == 0:
            axis.axvline(k - 0.5, color="0.5", linewidth=0.6)
            axis.text(k + 0.5, 1.95, f"phase {c['phase']}", fontsize=7, va="bottom")

    axis.axvline(index, color="tab:red", linestyle="--", linewidth=1)
    axis.text(index + 1, 2.25, f"chosen: phase {chosen[0]}, trim {chosen[1]}", fontsize=8, color="tab:red",
              va="bottom")
    axis.set_yticks([0.5, 1.5], ["position\n(either code)", "code"])
    axis.set_ylim(0, 2.6)
    axis.set_xlim(-0.5, len(codes) - 0.5)
    axis.set_xlabel(f"code, in the order the sweep checks them (N = {steps})")
    axis.legend(handles=[Patch(color="k", label="pass (128 bits, no error)"), Patch(color="0.85", label="fail")],
                fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=2, frameon=False)
    axis.set_title(f"Last training sweep of lane {trace['lane']} on the link model, pass or fail as d2d_rx "
                   f"credited them\n{command}", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def trace_only(args):
    """The training trace alone, from a tables file or from the characterisation of tt."""
    if args.tables is None:
        corner_tables("tt", args.folder / "tt", args.jobs)
        tables = args.folder / "tt" / "tables.json"
        command = "python3 benches/budget.py --trace-only (tt)"
    else:
        tables = args.tables.resolve()
        try:
            shown = tables.relative_to(ROOT)
        except ValueError:
            shown = tables
        command = f"python3 benches/budget.py --trace-only --tables {shown}"
    code, trace = trained(tables, args.folder / "trace")
    plot_trace(trace, code, args.plots / "training_trace.png", command)
    return {"phase_code": code[0], "trim_code": code[1]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "work" / "budget" / "make",
                        help="run folder")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once in a characterisation")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots", help="folder for the two PNGs")
    parser.add_argument("--trace-only", action="store_true",
                        help="draw training_trace.png alone, from --tables or from the characterisation of tt")
    parser.add_argument("--tables", type=Path, help="model tables for --trace-only")
    args = parser.parse_args()
    if args.tables is not None and not args.trace_only:
        parser.error("--tables goes with --trace-only")
    began = children_cpu()
    figures, details = {}, {}
    try:
        if args.trace_only:
            figures = trace_only(args)
        else:
            for corner in CORNERS:
                corner_figures, details[corner] = corner_run(corner, args.folder / corner, args.jobs)
                figures.update({f"{name}_{corner}": value for name, value in corner_figures.items()})
            plot_bathtub(details, args.plots / "bathtub.png")
            tt = details["tt"]
            plot_trace(tt["trace"], (tt["figures"]["phase_code"], tt["figures"]["trim_code"]),
                       args.plots / "training_trace.png", "make budget, at tt")
            for corner in CORNERS:
                figures[f"cpu_s_{corner}"] = figures.pop(f"cpu_s_model_{corner}")
    except (spice.SpiceError, characterise.CharacteriseError, model.TableError, budget.BudgetError,
            ValueError, KeyError, OSError, RuntimeError) as failure:
        print(f"budget bench failed: {failure}", file=sys.stderr)
        return 1
    figures["cpu_s"] = children_cpu() - began
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
