#!/usr/bin/env python3
"""Logic bench: every cocotb case of d2d_tx and d2d_rx on the link model, once."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import runner  # noqa: E402


def folder():
    given = os.environ.get("SIGNOFF_DIR")
    path = Path(given) if given else ROOT / "build" / "work" / "logic"
    path.mkdir(parents=True, exist_ok=True)
    return path


def main():
    parser = argparse.ArgumentParser(description="every case of the logic bench, once")
    parser.add_argument("--tables", default=str(runner.DEFAULT_TABLES), help="link model tables (JSON)")
    tables = parser.parse_args().tables
    out = folder()
    start = time.process_time()
    before = runner.children_cpu()
    try:
        reports = runner.run_cases(out / "cases", tables=tables, jobs=2)
    except runner.BenchError as failed:
        print(f"logic bench failed: {failed}", file=sys.stderr)
        return 1
    cpu = time.process_time() - start + runner.children_cpu() - before

    missing = [c for c in runner.CASES if c not in reports]
    if missing:
        print(f"logic bench failed: no report from {', '.join(missing)}", file=sys.stderr)
        return 1
    reset = reports["reset_unknown_outputs"].get("figures", {}).get("unknown_outputs")
    if reset is None:
        print("logic bench failed: the reset case gave no count of unknown outputs", file=sys.stderr)
        return 1

    failed = [c for c in runner.CASES if reports[c]["verdict"] != "pass"]
    with open(out / "cases.log", "w") as log:
        for case in runner.CASES:
            report = reports[case]
            log.write(f"{case}: {report['verdict']}, {report['cpu_s']:.1f} CPU-s in the simulator, "
                      f"{report['sim_us']:.1f} us simulated\n")
            for text in report.get("messages", []):
                log.write(f"    {text}\n")
            log.write(f"    figures {json.dumps(report.get('figures', {}))}\n")
        log.write(f"failed: {' '.join(failed) if failed else 'none'}\n")

    try:
        times = runner.training_figures(reports["wake_retained"])
    except ValueError as garbled:
        print(f"logic bench failed: {garbled}", file=sys.stderr)
        return 1
    print(f"cases_failed = {len(failed)}")
    print(f"cases_run = {len(reports)}")
    print(f"unknown_outputs = {reset}")
    print(f"train_us = {times['train_us']}")
    print(f"wake_us = {times['wake_us']}")

    # N measured on the replica and the training from reset, on each corner's tables
    for case, tag in (("reset_training", "_tt"), ("reset_training_slow", "_slow"), ("reset_training_fast", "_fast")):
        figures = reports[case].get("figures", {})
        for name in ("steps", "measure_cycles", "train_cycles", "train_us", "centre_error_ps"):
            if name in figures:
                print(f"{name}{tag} = {figures[name]}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
