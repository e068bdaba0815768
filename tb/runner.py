"""Builds the logic bench in Icarus and runs its cases, one simulator process each."""

import argparse
import json
import logging
import resource
import shutil
import sys
import threading
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tb.measure import training_figures  # noqa: E402
from tb.sweep_trace import TraceError, lane_trace, last_sweep  # noqa: E402

TOP = "logic_top"
MODULE = "tb.cases"
DEFAULT_TABLES = ROOT / "tests" / "cases" / "model_tables_tt.json"
SWEEPS = "sweeps.json"

CASES = [
    "reset_training",
    "reset_training_slow",
    "reset_training_fast",
    "wake_retained",
    "lane_no_window",
    "reset_unknown_outputs",
    "lane_stuck0",
    "lane_stuck1",
    "lane_silent",
    "dll_never_locks",
    "dll_two_periods",
    "one_code_window",
    "one_code_window_phase_before",
    "eye_on_phase_boundary",
    "all_phase_codes",
    "divider_states",
    "forwarded_clock_stopped",
    "clock_stops_while_centring",
    "dropped_clock_cycle",
    "clock_gap_1us",
    "register_write_in_training",
    "replica_never_flips",
    "replica_out_of_range",
    "replica_flickers",
    "replica_clock_stops",
]


class BenchError(RuntimeError):
    pass


def sources():
    found = sorted(ROOT.glob("rtl/*.sv")) + sorted(ROOT.glob("rtl/*.v"))
    found.sort(key=lambda p: not p.stem.endswith("_pkg"))
    if not any(p.stem == "d2d_tx" for p in found) or not any(p.stem == "d2d_rx" for p in found):
        raise BenchError("rtl/d2d_tx.sv and rtl/d2d_rx.sv are needed")
    return found + [ROOT / "tb" / "logic_top.sv"]


def _quiet_runner_log(folder):
    log = logging.getLogger("Icarus")
    log.propagate = False
    for handler in list(log.handlers):
        log.removeHandler(handler)
        handler.close()
    handler = logging.FileHandler(Path(folder) / "runner.log")
    handler.setFormatter(logging.Formatter("%(levelname)s %(message)s"))
    log.addHandler(handler)
    log.setLevel(logging.INFO)


def _runner():
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus (iverilog, vvp) is not on PATH")
    return get_runner("icarus")


def build(folder):
    """Compiles both tops and the wrapper into FOLDER/sim_build; returns the build folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    _quiet_runner_log(folder)
    target = folder / "sim_build"
    runner = _runner()
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=target, always=True,
                     timescale=("1ps", "1ps"), build_args=["-Wall"], log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as failed:
        raise BenchError(f"iverilog failed, see {folder / 'build.log'}") from failed
    if not (target / "sim.vvp").exists():
        raise BenchError(f"iverilog left no sim.vvp, see {folder / 'build.log'}")
    return target


def _verdict(xml_path, case):
    """'pass', 'fail' or None when the results file has no entry for CASE."""
    try:
        tree = ElementTree.parse(xml_path)
    except (OSError, ElementTree.ParseError):
        return None
    for test in tree.iter("testcase"):
        if test.get("name") == case:
            if test.find("failure") is not None or test.find("error") is not None:
                return "fail"
            if test.find("skipped") is not None:
                return None
            return "pass"
    return None


def run_case(case, build_dir, folder, tables, seed=1):
    """Runs one case in its own vvp; returns its report, with 'verdict' and 'cpu_s' added."""
    folder = Path(folder).resolve()
    case_dir = folder / case
    if case_dir.exists():
        shutil.rmtree(case_dir)
    case_dir.mkdir(parents=True)
    result = case_dir / "result.json"
    xml = case_dir / "results.xml"
    # the runner lays the caller's environment over extra_env, so the case's inputs go as plusargs
    plusargs = [f"+logic_tables={Path(tables).resolve()}", f"+logic_result={result}", f"+logic_seed={seed}",
                f"+logic_trace={case_dir / SWEEPS}"]
    env = {"COCOTB_ANSI_OUTPUT": "0"}
    runner = _runner()
    crashed = None
    try:
        runner.test(test_module=MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", testcase=case, seed=seed,
                    build_dir=build_dir, test_dir=case_dir, results_xml=str(xml), extra_env=env, plusargs=plusargs,
                    log_file=case_dir / "sim.log", timescale=("1ps", "1ps"))
    except (RuntimeError, SystemExit) as failed:
        crashed = str(failed) or "simulator exit"

    verdict = _verdict(xml, case)
    try:
        report = json.loads(result.read_text())
    except (OSError, json.JSONDecodeError):
        report = None
    if report is None or verdict is None:
        raise BenchError(f"case {case} did not report ({crashed or 'no result'}), see {case_dir / 'sim.log'}")
    report["verdict"] = verdict
    return report


def run_cases(folder, tables=DEFAULT_TABLES, cases=CASES, jobs=2, seed=1):
    """Builds once and runs CASES, JOBS simulator processes at a time; returns reports by case."""
    folder = Path(folder).resolve()
    build_dir = build(folder)
    reports = {}
    problems = []
    queue = list(cases)
    lock = threading.Lock()

    def worker():
        while True:
            with lock:
                if not queue:
                    return
                case = queue.pop(0)
            try:
                report = run_case(case, build_dir, folder, tables, seed)
            except BenchError as failed:
                with lock:
                    problems.append(str(failed))
                continue
            with lock:
                reports[case] = report

    threads = [threading.Thread(target=worker) for _ in range(max(1, min(jobs, 2)))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if problems:
        raise BenchError("; ".join(sorted(problems)))
    return reports


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def train(tables_path, folder, seed=1):
    """Training from reset and wake with retained codes on TABLES_PATH; figures as a dict.

    A training or wake that never brings the link up gives its wait as its time, with trained or
    woken 0 and the controller's status. The trace is lane 0's verdicts in the last sweep that
    finished, the one whose windows gave the codes, or None when no sweep finished. Raises
    BenchError only when the simulator can't be built or run, the case crashes or it leaves no
    report or sweep record.
    """
    folder = Path(folder).resolve()
    before = children_cpu()
    build_dir = build(folder)
    report = run_case("wake_retained", build_dir, folder, tables_path, seed)
    if report.get("crash"):
        raise BenchError(f"case wake_retained crashed: {report['crash']}, see {folder / 'wake_retained' / 'sim.log'}")
    try:
        times = training_figures(report)
    except ValueError as garbled:
        raise BenchError(f"case wake_retained gave no usable figures: {garbled}") from garbled
    try:
        sweep = last_sweep(folder / "wake_retained" / SWEEPS)
    except TraceError as garbled:
        raise BenchError(f"case wake_retained left no usable sweep record: {garbled}") from garbled
    figures = report.get("figures", {})
    # the vvp process holds Icarus, cocotb and the bench; the bench times its own clock-edge work
    python = report.get("python_cpu_s") or 0.0
    result = {
        "passed": report["verdict"] == "pass",
        **times,
        "phase": report.get("phase"),
        "trim": report.get("trim"),
        "lane_status": report.get("lane_status"),
        "failed_lanes": report.get("failed_lanes"),
        "steps": figures.get("steps"),
        "measure_cycles": figures.get("measure_cycles"),
        "words_checked": figures.get("words_checked"),
        "word_errors": figures.get("word_errors"),
        "cpu_s": children_cpu() - before,
        "python_cpu_s": python,
        "icarus_cpu_s": report["cpu_s"] - python,
        "messages": report.get("messages", []),
        "trace": None if sweep is None else lane_trace(sweep, 0),
    }
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="training from reset and wake on the link model")
    parser.add_argument("--tables", default=str(DEFAULT_TABLES))
    parser.add_argument("--out", required=True)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        result = train(args.tables, args.out, args.seed)
    except BenchError as failed:
        print(f"logic runner failed: {failed}", file=sys.stderr)
        return 1
    print(f"train_us = {result['train_us']:.3f}")
    print(f"wake_us = {result['wake_us']:.3f}")
    print(f"trained = {result['trained']}")
    print(f"woken = {result['woken']}")
    if result["status"] is not None:
        print(f"status = {result['status']}")
    print(f"passed = {int(result['passed'])}")
    if result["failed_lanes"] is not None:
        print(f"failed_lanes = {len(result['failed_lanes'])}")
    if result["steps"] is not None:
        print(f"steps = {result['steps']}")
        print(f"measure_cycles = {result['measure_cycles']}")
    print(f"word_errors = {result['word_errors']}")
    print(f"words_checked = {result['words_checked']}")
    if result["phase"] is not None:
        for lane, (phase, trim) in enumerate(zip(result["phase"], result["trim"])):
            print(f"lane{lane}_phase = {phase}")
            print(f"lane{lane}_trim = {trim}")
    print(f"cpu_s = {result['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
