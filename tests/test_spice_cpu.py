import sys

import pytest

from pirwave.spice import CPU_FORMAT, SpiceError, cpu_seconds, run_child

BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}: pass\n"


def test_cpu_line_known_answer_and_last_one_counts():
    text = "Total elapsed time (seconds) = 9.000\n" + CPU_FORMAT.format(2.5) + "\n" + CPU_FORMAT.format(1.25) + "\n"
    assert cpu_seconds(text) == pytest.approx(1.25)


def test_wall_clock_lines_alone_fail():
    # ngspice's own summary gives wall-clock times, which a loaded machine inflates
    with pytest.raises(SpiceError):
        cpu_seconds("Total analysis time (seconds) = 3.0\nTotal elapsed time (seconds) = 3.1\n")


def test_garbled_cpu_line_fails():
    with pytest.raises(SpiceError):
        cpu_seconds("CPU time of ngspice, user and system (seconds) = 1.2.3\n")
    with pytest.raises(SpiceError):
        cpu_seconds("CPU time of ngspice, user and system (seconds) = -1\n")
    with pytest.raises(SpiceError):
        cpu_seconds("")


def test_a_waiting_child_costs_no_cpu(tmp_path):
    with open(tmp_path / "out.log", "w") as out:
        code, cpu = run_child([sys.executable, "-c", "import time; time.sleep(0.6)"], tmp_path, out, None)
    assert code == 0
    assert cpu < 0.3


def test_a_busy_child_gives_its_cpu_time(tmp_path):
    with open(tmp_path / "out.log", "w") as out:
        code, cpu = run_child([sys.executable, "-c", BURN.format(seconds=0.5)], tmp_path, out, None)
    assert code == 0
    assert 0.45 <= cpu <= 0.8


def test_exit_code_of_the_child(tmp_path):
    with open(tmp_path / "out.log", "w") as out:
        code, _ = run_child([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, out, None)
        assert code == 3
        code, _ = run_child([sys.executable, "-c", "pass"], tmp_path, out, None)
        assert code == 0


def test_a_failed_run_still_counts_in_spent(tmp_path, monkeypatch):
    # a bench that fails prints spice.spent(), so the CPU of a deck that ngspice ended with an error counts
    from pirwave import spice
    results = iter([(0, 2.5), (1, 0.75)])
    monkeypatch.setattr(spice, "run_child", lambda *args: next(results))
    monkeypatch.setattr(spice, "header", lambda folder: tmp_path / "header.spice")
    monkeypatch.setattr(spice, "netlist", lambda folder, cells=(): tmp_path / "cells.spice")
    before = spice.spent()
    spice.run("title", "", tmp_path, "first")
    assert spice.spent() - before == pytest.approx(2.5)
    with pytest.raises(SpiceError):
        spice.run("title", "", tmp_path, "second")
    assert spice.spent() - before == pytest.approx(3.25)
