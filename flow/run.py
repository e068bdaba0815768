#!/usr/bin/env python3
"""Both logic tops through the kit's OpenROAD flow, then the routed design timed at slow and fast.

ORFS builds d2d_tx and d2d_rx side by side from rtl/*.sv, repairing both corners at once. Each
routed top is then extracted again and its SPEF checked net by net for a driver joined to every
pin. The final slack is taken one corner at a time, with that corner's Liberty alone, because a
session with both corners mixes the corners' clock latencies. Each routed top is timed at 1.6 Gb/s,
the rate it was built for, and again with the clocks of 2.0 Gb/s, the four sessions side by side.
"""

import argparse
import os
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow import report, spef  # noqa: E402

TOPS = ("d2d_tx", "d2d_rx")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
PLATFORM = "ihp-sg13g2"
RCX_RULES = "rcx_patterns.rules"

# The flow builds at 1.6 Gb/s, the rate the rows judge. The SDC defaults to it, and PIRWAVE_RATE
# is set only for the final timing at 2.0 Gb/s, whose figures carry the tag.
BUILD_RATE = "1.6"
RATE_TAGS = {"1.6": "", "2.0": "_2g0"}
PERIODS_NS = {
    "1.6": {"clk_tx": 5.0, "clk_tw": 10.0, "clk_local": 10.0, "clk_dp": 5.0, "clk_dw": 10.0},
    "2.0": {"clk_tx": 4.0, "clk_tw": 8.0, "clk_local": 10.0, "clk_dp": 4.0, "clk_dw": 8.0},
}
CLOCKS = {"d2d_tx": ("clk_tx", "clk_tw"), "d2d_rx": ("clk_local", "clk_dp", "clk_dw")}

# Threads of each top's flow, both at once. Signoff starts this bench after the lane, model and
# logic runs, whose rows come first, so it mostly has the machine to itself.
CORES = {"d2d_tx": 1, "d2d_rx": 7}


class FlowError(RuntimeError):
    pass


def cpu_used():
    """CPU seconds of this script, the SPEF check included, and of the processes it waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def folder(given):
    if given:
        path = Path(given)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"])
    else:
        path = ROOT / "build" / "work" / "flow"
    path.mkdir(parents=True, exist_ok=True)
    return path.resolve()


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")
    return Path(home)


def run_logged(command, log_path, env):
    """Exit code and CPU seconds of COMMAND and the processes it waited for."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def build(top, home, work, env):
    """The whole stock flow for TOP, from a clean work folder; its result folders and CPU time."""
    top_work = work / "orfs" / top
    if top_work.exists():
        shutil.rmtree(top_work)
    top_work.mkdir(parents=True)
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={ROOT / 'flow' / (top + '.mk')}",
               f"WORK_HOME={top_work}", f"NUM_CORES={CORES[top]}", "finish"]
    log = work / f"{top}_flow.log"
    code, cpu = run_logged(command, log, env)
    if code != 0:
        raise FlowError(f"the flow stopped on {top}; see {log}")
    tail = Path(PLATFORM) / top / "base"
    return {
        "results": top_work / "results" / tail,
        "logs": top_work / "logs" / tail,
        "reports": top_work / "reports" / tail,
        "cpu_s": cpu,
    }


def openroad(script):
    return ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / script)]


def extract(top, places, work, env):
    """TOP's own SPEF from its routed database, checked for a net left in pieces."""
    database = places["results"] / "6_final.odb"
    if not database.is_file():
        raise FlowError(f"{top}: no {database.name}")
    written = work / f"{top}_final.spef"
    written.unlink(missing_ok=True)
    extract_env = dict(env)
    extract_env.update({
        "PIRWAVE_ODB": str(database),
        "PIRWAVE_RCX_RULES": str(Path(env["FLOW_HOME"]) / "platforms" / PLATFORM / RCX_RULES),
        "PIRWAVE_SPEF_OUT": str(written),
    })
    log = work / f"{top}_extract.log"
    code, _ = run_logged(openroad("extract.tcl"), log, extract_env)
    if code != 0 or not written.is_file():
        raise FlowError(f"the extraction of {top} stopped; see {log}")
    try:
        spef.check_file(written)
    except spef.SpefError as split:
        raise FlowError(f"{top}: {written.name}: {split}") from split
    return written


def time_corner(top, corner, places, work, env, rate=BUILD_RATE):
    """Slack, cells and area of the routed TOP with CORNER's Liberty alone and the clocks of RATE."""
    results = places["results"]
    tag = f"{corner}{RATE_TAGS[rate]}"
    corner_env = dict(env)
    corner_env.pop("PIRWAVE_RATE", None)
    if rate != BUILD_RATE:
        corner_env["PIRWAVE_RATE"] = rate
    corner_env.update({
        "PIRWAVE_LIB": str(Path(env["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / CORNERS[corner]),
        "PIRWAVE_ODB": str(results / "6_final.odb"),
        "PIRWAVE_SPEF": str(places["spef"]),
        "PIRWAVE_SDC": str(ROOT / "flow" / f"{top}.sdc"),
        "PIRWAVE_PATHS": str(work / f"{top}_{tag}_paths.rpt"),
    })
    for key in ("PIRWAVE_ODB", "PIRWAVE_SPEF"):
        if not Path(corner_env[key]).is_file():
            raise FlowError(f"{top}: no {Path(corner_env[key]).name}")
    log = work / f"{top}_{tag}_sta.log"
    code, _ = run_logged(openroad("final_sta.tcl"), log, corner_env)
    where = f"{top} at {corner} and {rate} Gb/s"
    if code != 0:
        raise FlowError(f"the final timing of {where} stopped; see {log}")
    text = log.read_text(errors="replace")
    try:
        figures = report.sta_figures(text)
        periods = report.clock_periods(text)
    except report.ReportError as garbled:
        raise FlowError(f"{where}: {garbled}") from garbled

    expected = {name: PERIODS_NS[rate][name] for name in CLOCKS[top]}
    if periods.keys() != expected.keys() or any(abs(periods[name] - expected[name]) > 1e-6 for name in expected):
        raise FlowError(f"{where}: the clocks are {periods}, not {expected}")
    return figures


def time_top(top, places, work, env, sessions=len(RATE_TAGS) * len(CORNERS)):
    """Figures of TOP at every rate and corner, from single-threaded sessions run side by side."""
    jobs = [(rate, corner) for rate in RATE_TAGS for corner in CORNERS]
    with ThreadPoolExecutor(sessions) as pool:
        running = {job: pool.submit(time_corner, top, job[1], places, work, env, job[0]) for job in jobs}
        # every session runs to its end before the first failure is raised
        outcomes = {job: future.exception() or future.result() for job, future in running.items()}
    for job in jobs:
        if isinstance(outcomes[job], BaseException):
            raise outcomes[job]
    timing = {rate: {} for rate in RATE_TAGS}
    for rate, corner in jobs:
        timing[rate][corner] = outcomes[(rate, corner)]
    return timing


def main():
    parser = argparse.ArgumentParser(description="d2d_tx and d2d_rx through OpenROAD, timed at slow and fast")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/work/flow)")
    parser.add_argument("--top", choices=TOPS, action="append", help="one top only, while working")
    args = parser.parse_args()
    tops = args.top or list(TOPS)
    work = folder(args.folder)

    env = dict(os.environ)
    env["PIRWAVE_ROOT"] = str(ROOT)
    # A rate left in the caller's shell would move the flow's own clocks, so it is dropped.
    env.pop("PIRWAVE_RATE", None)
    figures = {}
    cpu = {}
    status = 0
    start = cpu_used()
    try:
        home = flow_home()
        env["FLOW_HOME"] = str(home)
        with ThreadPoolExecutor(len(tops)) as pool:
            built = {top: pool.submit(build, top, home, work, env) for top in tops}
            # every top runs to its end before the first failure is raised
            outcomes = {top: future.exception() or future.result() for top, future in built.items()}
        for top in tops:
            if isinstance(outcomes[top], BaseException):
                raise outcomes[top]
        for top in tops:
            places = outcomes[top]
            try:
                violations = report.route_violations((places["logs"] / "5_2_route.json").read_text())
                cells = report.floorplan_cells((places["logs"] / "2_1_floorplan.json").read_text())
            except (OSError, report.ReportError) as garbled:
                raise FlowError(f"{top}: {garbled}") from garbled
            before = cpu_used()
            places["spef"] = extract(top, places, work, env)
            timing = time_top(top, places, work, env)
            cpu[top] = places["cpu_s"] + cpu_used() - before
            figures[top] = {"violations": violations, "floorplan_cells": cells, "timing": timing}
    except FlowError as failed:
        print(f"flow bench failed: {failed}", file=sys.stderr)
        status = 1
    total = cpu_used() - start

    if status == 0:
        print(f"route_violations = {report.worst_count([f['violations'] for f in figures.values()])}")
        for rate, tag in RATE_TAGS.items():
            for kind in ("setup", "hold"):
                slacks = [c[f"{kind}_slack_ns"] for f in figures.values() for c in f["timing"][rate].values()]
                print(f"{kind}_slack{tag}_ns = {report.worst_slack(slacks):.4f}")
        for top, found in figures.items():
            slow = found["timing"][BUILD_RATE]["slow"]
            print(f"{top}_floorplan_cells = {found['floorplan_cells']}")
            print(f"{top}_cells = {slow['cells']}")
            print(f"{top}_area_um2 = {slow['area_um2']:.1f}")
            print(f"{top}_route_violations = {found['violations']}")
            for rate, tag in RATE_TAGS.items():
                for corner, values in found["timing"][rate].items():
                    print(f"{top}_setup_{corner}{tag}_ns = {values['setup_slack_ns']:.4f}")
                    print(f"{top}_hold_{corner}{tag}_ns = {values['hold_slack_ns']:.4f}")
    for top, seconds in cpu.items():
        print(f"cpu_s_{top} = {seconds:.1f}")
    print(f"cpu_s = {total:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
