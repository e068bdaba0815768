"""CPU time of each bench run, from the command logs of a signoff run."""

import re
from pathlib import Path

CPU_LINE = re.compile(r"^\s*cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class CpuTimeError(RuntimeError):
    pass


def run_cpu(log_text):
    """The last cpu_s figure a bench printed, in seconds."""
    found = CPU_LINE.findall(log_text)
    if not found:
        raise CpuTimeError("no cpu_s line")
    value = float(found[-1])
    if value < 0:
        raise CpuTimeError(f"negative cpu_s {value}")
    return value


def collect(out_folder):
    """(bench, where, seconds or None) for every command log under OUT_FOLDER/spec and OUT_FOLDER/faults.

    A log without a cpu_s line gives None, so the caller can list it as missing.
    """
    root = Path(out_folder)
    if not root.is_dir():
        raise CpuTimeError(f"no run folder {root}")
    rows = []
    for log in sorted(root.glob("**/command.log")):
        parts = list(log.relative_to(root).parts[:-1])
        if parts and parts[0] == "spec":
            parts = parts[1:]
        if not parts:
            continue
        try:
            seconds = run_cpu(log.read_text(errors="replace"))
        except CpuTimeError:
            seconds = None
        rows.append((parts[0], "/".join(parts[1:]), seconds))
    if not rows:
        raise CpuTimeError(f"no command logs under {root}")
    return rows


def report(rows):
    """Lines of a table: bench, where, CPU seconds; then the total and the runs with no figure."""
    lines = [f"{'bench':<14} {'where':<28} {'CPU s':>9}"]
    total = 0.0
    missing = []
    for bench, where, seconds in rows:
        if seconds is None:
            missing.append(f"{bench} {where}")
            lines.append(f"{bench:<14} {where:<28} {'none':>9}")
        else:
            total += seconds
            lines.append(f"{bench:<14} {where:<28} {seconds:9.0f}")
    lines.append(f"{'total':<14} {'':<28} {total:9.0f}")
    for name in missing:
        lines.append(f"no cpu_s printed: {name}")
    return lines, total, missing
