import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT))

from flow import run  # noqa: E402

RX_2G0_LOG = (CASES / "flow_sta_rx_slow_2g0.log").read_text()
RX_1G6_LOG = RX_2G0_LOG.replace("clk_dp 4.000000", "clk_dp 5.000000").replace("clk_dw 8.000000", "clk_dw 10.000000")
RX_SWAPPED_LOG = RX_2G0_LOG.replace("clk_dp 4.000000", "clk_dp 10.000000").replace("clk_dw 8.000000", "clk_dw 5.000000")


def test_missing_flow_fails_without_figures(tmp_path):
    env = dict(os.environ)
    env["FLOW_HOME"] = str(tmp_path / "nokit")
    env.pop("SIGNOFF_DIR", None)
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--folder", str(tmp_path)],
                          capture_output=True, text=True, env=env, cwd=ROOT)
    assert done.returncode != 0
    names = [line.split("=")[0].strip() for line in done.stdout.splitlines()]
    assert names == ["cpu_s"]
    assert "FLOW_HOME" in done.stderr


# slack of each top, corner and rate, with the worst in a different top at each rate
SLACKS = {
    ("d2d_tx", "slow", "1.6"): (1.7645, 0.2259),
    ("d2d_tx", "fast", "1.6"): (2.8253, 0.0651),
    ("d2d_rx", "slow", "1.6"): (0.0312, 0.1100),
    ("d2d_rx", "fast", "1.6"): (2.5000, 0.0400),
    ("d2d_tx", "slow", "2.0"): (0.8061, 0.2272),
    ("d2d_tx", "fast", "2.0"): (2.0831, 0.0300),
    ("d2d_rx", "slow", "2.0"): (-1.4267, 0.1847),
    ("d2d_rx", "fast", "2.0"): (1.6326, 0.0485),
}


def fake_flow(tmp_path, monkeypatch, time_corner):
    metrics = (CASES / "flow_route_metrics.json").read_text()
    floorplan = (CASES / "flow_floorplan_metrics.json").read_text()

    def build(top, home, work, env):
        logs = tmp_path / top
        logs.mkdir()
        (logs / "5_2_route.json").write_text(metrics if top == "d2d_rx" else metrics.replace(": 3,", ": 0,"))
        (logs / "2_1_floorplan.json").write_text(floorplan.replace("17596", "2851" if top == "d2d_tx" else "17596"))
        return {"logs": logs, "cpu_s": 1.0}

    def extract(top, places, work, env):
        return tmp_path / top / "final.spef"

    monkeypatch.setattr(run, "flow_home", lambda: tmp_path)
    monkeypatch.setattr(run, "build", build)
    monkeypatch.setattr(run, "extract", extract)
    monkeypatch.setattr(run, "time_corner", time_corner)
    monkeypatch.setattr(sys, "argv", ["run.py", "--folder", str(tmp_path / "work")])


def test_figures_of_both_tops_are_printed(tmp_path, monkeypatch, capsys):
    def time_corner(top, corner, places, work, env, rate):
        cells, area = (2851, 61658.8) if top == "d2d_tx" else (45000, 840000.0)
        setup, hold = SLACKS[(top, corner, rate)]
        return {"cells": cells, "area_um2": area, "setup_slack_ns": setup, "hold_slack_ns": hold}

    fake_flow(tmp_path, monkeypatch, time_corner)
    assert run.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["route_violations"] == "4"
    assert figures["d2d_tx_route_violations"] == "1"
    assert figures["setup_slack_ns"] == "0.0312"
    assert figures["hold_slack_ns"] == "0.0400"
    assert figures["d2d_tx_setup_fast_ns"] == "2.8253"
    assert figures["d2d_rx_hold_slow_ns"] == "0.1100"
    assert figures["setup_slack_2g0_ns"] == "-1.4267"
    assert figures["hold_slack_2g0_ns"] == "0.0300"
    assert figures["d2d_tx_setup_slow_2g0_ns"] == "0.8061"
    assert figures["d2d_tx_hold_fast_2g0_ns"] == "0.0300"
    assert figures["d2d_rx_setup_fast_2g0_ns"] == "1.6326"
    assert figures["d2d_rx_hold_slow_2g0_ns"] == "0.1847"
    assert figures["d2d_rx_cells"] == "45000"
    assert figures["d2d_tx_area_um2"] == "61658.8"
    assert figures["d2d_rx_floorplan_cells"] == "17596"
    assert figures["d2d_tx_floorplan_cells"] == "2851"
    assert "cpu_s_d2d_rx" in figures and "cpu_s" in figures


def test_failed_timing_at_the_faster_rate_fails_the_bench(tmp_path, monkeypatch, capsys):
    def time_corner(top, corner, places, work, env, rate):
        if rate == "2.0":
            raise run.FlowError(f"{top} at {corner} and {rate} Gb/s: no hold_slack_ns in the timing log")
        setup, hold = SLACKS[(top, corner, rate)]
        return {"cells": 2851, "area_um2": 61658.8, "setup_slack_ns": setup, "hold_slack_ns": hold}

    fake_flow(tmp_path, monkeypatch, time_corner)
    assert run.main() != 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert all(name.startswith("cpu_s") for name in names)


def fake_session(tmp_path, monkeypatch, log_text, code=0):
    """A routed top and an OpenROAD session that leaves LOG_TEXT; what the session was given."""
    results = tmp_path / "results"
    results.mkdir()
    (results / "6_final.odb").write_text("")
    (results / "6_final.spef").write_text("")
    seen = {}

    def run_logged(command, log_path, env):
        seen["log"] = Path(log_path)
        seen["env"] = env
        Path(log_path).write_text(log_text)
        return code, 1.0

    monkeypatch.setattr(run, "run_logged", run_logged)
    env = {"FLOW_HOME": str(tmp_path), "PIRWAVE_ROOT": str(ROOT)}
    return {"results": results, "spef": results / "6_final.spef"}, env, seen


def test_timing_reads_the_own_extraction(tmp_path, monkeypatch):
    places, env, seen = fake_session(tmp_path, monkeypatch, RX_1G6_LOG)
    places["spef"] = tmp_path / "d2d_rx_final.spef"
    places["spef"].write_text("")
    run.time_corner("d2d_rx", "slow", places, tmp_path, env)
    assert seen["env"]["PIRWAVE_SPEF"] == str(places["spef"])
    assert seen["env"]["PIRWAVE_ODB"].endswith("6_final.odb")


def test_faster_rate_is_timed_with_its_clocks(tmp_path, monkeypatch):
    places, env, seen = fake_session(tmp_path, monkeypatch, RX_2G0_LOG)
    figures = run.time_corner("d2d_rx", "slow", places, tmp_path, env, "2.0")
    assert figures["setup_slack_ns"] == pytest.approx(-1.4267)
    assert seen["env"]["PIRWAVE_RATE"] == "2.0"
    assert seen["log"].name == "d2d_rx_slow_2g0_sta.log"
    assert seen["env"]["PIRWAVE_PATHS"].endswith("d2d_rx_slow_2g0_paths.rpt")


def test_build_rate_leaves_the_sdc_default(tmp_path, monkeypatch):
    places, env, seen = fake_session(tmp_path, monkeypatch, RX_1G6_LOG)
    env["PIRWAVE_RATE"] = "2.0"
    figures = run.time_corner("d2d_rx", "fast", places, tmp_path, env)
    assert figures["hold_slack_ns"] == pytest.approx(0.1847)
    assert "PIRWAVE_RATE" not in seen["env"]
    assert seen["log"].name == "d2d_rx_fast_sta.log"


@pytest.mark.parametrize("top, rate, text", [
    ("d2d_rx", "1.6", RX_2G0_LOG),
    ("d2d_rx", "2.0", RX_1G6_LOG),
    ("d2d_rx", "1.6", RX_SWAPPED_LOG),
    ("d2d_rx", "1.6", RX_1G6_LOG.replace("pirwave_clock clk_local 10.000000\n", "")),
    ("d2d_tx", "2.0", RX_2G0_LOG),
    ("d2d_rx", "1.6", (CASES / "flow_sta_slow.log").read_text()),
    ("d2d_rx", "2.0", RX_2G0_LOG.replace("pirwave hold_slack_ns 0.1847\n", "")),
])
def test_wrong_or_missing_clocks_and_figures_fail(tmp_path, monkeypatch, top, rate, text):
    places, env, _ = fake_session(tmp_path, monkeypatch, text)
    with pytest.raises(run.FlowError):
        run.time_corner(top, "slow", places, tmp_path, env, rate)


def test_stopped_session_fails(tmp_path, monkeypatch):
    places, env, _ = fake_session(tmp_path, monkeypatch, RX_2G0_LOG, code=1)
    with pytest.raises(run.FlowError):
        run.time_corner("d2d_rx", "slow", places, tmp_path, env, "2.0")


def constraints(top, rate, folder):
    """TOP's SDC read on a netlist of its ports alone at RATE, as write_sdc gives it back."""
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    written = folder / f"{top}.sdc"
    script = folder / "read.tcl"
    script.write_text("\n".join([
        f"read_lef {platform / 'lef' / 'sg13g2_tech.lef'}",
        f"read_lef {platform / 'lef' / 'sg13g2_stdcell.lef'}",
        f"read_liberty {platform / 'lib' / run.CORNERS['slow']}",
        f"read_verilog {CASES / f'flow_ports_{top}.v'}",
        f"link_design {top}",
        f"read_sdc {ROOT / 'flow' / f'{top}.sdc'}",
        f"write_sdc -no_timestamp -digits 4 {written}",
    ]) + "\n")
    env = dict(os.environ, PIRWAVE_ROOT=str(ROOT))
    env.pop("PIRWAVE_RATE", None)
    if rate is not None:
        env["PIRWAVE_RATE"] = rate
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                          capture_output=True, text=True, env=env, timeout=60)
    if done.returncode != 0:
        return None
    return re.sub(r"\\\n\s*", " ", written.read_text()).splitlines()


def port_delays(lines):
    """(command, port, -max or -min) to value, clock and whether it counts from the falling edge."""
    pattern = re.compile(r"^(set_input_delay|set_output_delay) (\S+) -clock \[get_clocks \{(\w+)\}\]( -clock_fall)?"
                         r" (-max|-min) -add_delay.* \[get_ports \{(\S+)\}\]$")
    delays = {}
    for line in lines:
        match = pattern.match(line)
        if match:
            command, value, clock, fall, bound, port = match.groups()
            delays[(command, port, bound)] = (float(value), clock, bool(fall))
    return delays


# known answers: the 1.6 Gb/s values are those the flow is built with
TX_AT = {
    None: {"clk_tx": 5.0, "clk_tw": 10.0, "word": 3.0, "bits": 1.5, "asynchronous": 10.0},
    "1.6": {"clk_tx": 5.0, "clk_tw": 10.0, "word": 3.0, "bits": 1.5, "asynchronous": 10.0},
    "2.0": {"clk_tx": 4.0, "clk_tw": 8.0, "word": 2.4, "bits": 1.25, "asynchronous": 8.0},
}
RX_AT = {
    None: {"clk_dp": 5.0, "clk_dw": 10.0, "word": 3.0, "code": 5.0, "to_dw": 15.0, "to_dp": 7.5},
    "1.6": {"clk_dp": 5.0, "clk_dw": 10.0, "word": 3.0, "code": 5.0, "to_dw": 15.0, "to_dp": 7.5},
    "2.0": {"clk_dp": 4.0, "clk_dw": 8.0, "word": 2.4, "code": 4.0, "to_dw": 12.0, "to_dp": 6.0},
}


@pytest.mark.parametrize("rate", [None, "1.6", "2.0"])
def test_tx_constraints_follow_the_rate(tmp_path, rate):
    want = TX_AT[rate]
    lines = constraints("d2d_tx", rate, tmp_path)
    assert lines is not None
    delays = port_delays(lines)
    assert f"create_clock -name clk_tx -period {want['clk_tx']:.4f} [get_ports {{clk_tx}}]" in lines
    assert f"create_clock -name clk_tw -period {want['clk_tw']:.4f} [get_ports {{clk_tw}}]" in lines
    assert delays[("set_input_delay", "tx_data[1]", "-max")] == (want["word"], "clk_tw", False)
    assert delays[("set_input_delay", "tx_data[1]", "-min")] == (0.2, "clk_tw", False)
    assert delays[("set_output_delay", "tx_mode[0]", "-max")] == (want["word"], "clk_tw", False)
    assert delays[("set_output_delay", "tx_bits[1]", "-max")] == (want["bits"], "clk_tx", False)
    assert delays[("set_output_delay", "fwd_bits", "-max")] == (want["bits"], "clk_tx", False)
    assert delays[("set_output_delay", "fwd_bits", "-min")] == (0.0, "clk_tx", False)
    bound = f"set_max_delay -ignore_clock_latency -from [list [get_ports {{rst_n}}] [get_ports {{sideband[0]}}]"
    assert f"{bound} [get_ports {{sideband[1]}}]] {want['asynchronous']:.4f}" in lines
    assert "set_clock_uncertainty -setup 0.1000 clk_tx" in lines
    assert "set_timing_derate -late 1.0500" in lines


@pytest.mark.parametrize("rate", [None, "1.6", "2.0"])
def test_rx_constraints_follow_the_rate(tmp_path, rate):
    want = RX_AT[rate]
    lines = constraints("d2d_rx", rate, tmp_path)
    assert lines is not None
    delays = port_delays(lines)
    assert "create_clock -name clk_local -period 10.0000 [get_ports {clk_local}]" in lines
    assert f"create_clock -name clk_dp -period {want['clk_dp']:.4f} [get_ports {{clk_dp}}]" in lines
    assert f"create_clock -name clk_dw -period {want['clk_dw']:.4f} [get_ports {{clk_dw}}]" in lines
    crossing = "set_max_delay -ignore_clock_latency -from [get_clocks {{{}}}] -to [get_clocks {{{}}}] {:.4f}"
    assert crossing.format("clk_local", "clk_dw", want["to_dw"]) in lines
    assert crossing.format("clk_local", "clk_dp", want["to_dp"]) in lines
    assert crossing.format("clk_dw", "clk_local", 15.0) in lines
    bound = ("set_max_delay -ignore_clock_latency -from [list [get_ports {cal_decision}] [get_ports {cal_toggle}] "
             "[get_ports {dll_lock}] [get_ports {rst_n}]]")
    assert f"{bound} 10.0000" in lines
    assert delays[("set_input_delay", "rx_bits[0]", "-max")] == (0.6, "clk_dp", True)
    assert delays[("set_input_delay", "rx_bits[0]", "-min")] == (0.1, "clk_dp", True)
    assert delays[("set_output_delay", "rx_data[1]", "-max")] == (want["word"], "clk_dw", False)
    assert delays[("set_output_delay", "rx_valid", "-max")] == (want["word"], "clk_dw", False)
    assert delays[("set_output_delay", "phase[0]", "-max")] == (want["code"], "clk_dw", False)
    assert delays[("set_output_delay", "trim[1]", "-max")] == (want["code"], "clk_dw", False)
    assert delays[("set_input_delay", "reg_we", "-max")] == (3.0, "clk_local", False)
    assert delays[("set_output_delay", "dll_start", "-max")] == (5.0, "clk_local", False)
    for port in ("cal_reference[1]", "cal_scan[0]", "cal_code[1]"):
        assert delays[("set_output_delay", port, "-max")] == (5.0, "clk_local", False)
        assert delays[("set_output_delay", port, "-min")] == (0.0, "clk_local", False)
    assert "set_false_path -hold -from [list [get_ports {cal_decision}] [get_ports {cal_toggle}]" in " ".join(lines)
    assert "set_clock_uncertainty -hold 0.0500 clk_dw" in lines


@pytest.mark.parametrize("rate", ["2.5", "2", "", "fast"])
def test_unknown_rate_fails(tmp_path, rate):
    assert constraints("d2d_tx", rate, tmp_path) is None
    assert constraints("d2d_rx", rate, tmp_path) is None


def test_four_sessions_run_side_by_side(tmp_path, monkeypatch):
    # each session waits for the other three, so sessions taken one after another would time out
    meeting = threading.Barrier(4, timeout=10)
    called = []

    def time_corner(top, corner, places, work, env, rate):
        called.append((rate, corner))
        meeting.wait()
        setup, hold = SLACKS[(top, corner, rate)]
        return {"setup_slack_ns": setup, "hold_slack_ns": hold}

    monkeypatch.setattr(run, "time_corner", time_corner)
    timing = run.time_top("d2d_rx", {}, tmp_path, {})
    assert sorted(called) == sorted((rate, corner) for rate in ("1.6", "2.0") for corner in ("slow", "fast"))
    assert list(timing) == ["1.6", "2.0"]
    assert list(timing["2.0"]) == ["slow", "fast"]
    assert timing["2.0"]["slow"]["setup_slack_ns"] == -1.4267
    assert timing["1.6"]["fast"]["hold_slack_ns"] == 0.0400


@pytest.mark.parametrize("failing", [("1.6", "slow"), ("2.0", "fast")])
def test_one_failed_session_fails_the_top_after_all_have_run(tmp_path, monkeypatch, failing):
    called = []

    def time_corner(top, corner, places, work, env, rate):
        called.append((rate, corner))
        if (rate, corner) == failing:
            raise run.FlowError(f"{top} at {corner} and {rate} Gb/s: 1 drivers have no parasitics")
        return {"setup_slack_ns": 1.0, "hold_slack_ns": 0.1}

    monkeypatch.setattr(run, "time_corner", time_corner)
    with pytest.raises(run.FlowError, match=f"{failing[1]} and {failing[0]}"):
        run.time_top("d2d_rx", {}, tmp_path, {})
    assert len(called) == 4


def fake_extraction(tmp_path, monkeypatch, case=None, code=0):
    """A routed top whose extraction leaves CASE as its SPEF; the places and environment."""
    results = tmp_path / "results"
    results.mkdir()
    (results / "6_final.odb").write_text("")

    def run_logged(command, log_path, env):
        Path(log_path).write_text("")
        assert command[-1].endswith("extract.tcl")
        if case:
            shutil.copy(CASES / case, env["PIRWAVE_SPEF_OUT"])
        return code, 1.0

    monkeypatch.setattr(run, "run_logged", run_logged)
    return {"results": results}, {"FLOW_HOME": str(tmp_path), "PIRWAVE_ROOT": str(ROOT)}


def test_whole_extraction_is_used(tmp_path, monkeypatch):
    places, env = fake_extraction(tmp_path, monkeypatch, "flow_spef_whole.spef")
    written = run.extract("d2d_rx", places, tmp_path, env)
    assert written == tmp_path / "d2d_rx_final.spef"
    assert written.read_text() == (CASES / "flow_spef_whole.spef").read_text()


def test_split_net_fails_with_its_name(tmp_path, monkeypatch):
    places, env = fake_extraction(tmp_path, monkeypatch, "flow_spef_split.spef")
    with pytest.raises(run.FlowError, match="net2433 is in 2 pieces"):
        run.extract("d2d_rx", places, tmp_path, env)


@pytest.mark.parametrize("case, code", [
    ("flow_spef_whole.spef", 1),
    (None, 0),
    ("flow_spef_garbled.spef", 0),
])
def test_failed_or_unreadable_extraction_fails(tmp_path, monkeypatch, case, code):
    places, env = fake_extraction(tmp_path, monkeypatch, case, code)
    with pytest.raises(run.FlowError):
        run.extract("d2d_rx", places, tmp_path, env)


def test_old_spef_is_not_taken_for_a_new_one(tmp_path, monkeypatch):
    places, env = fake_extraction(tmp_path, monkeypatch)
    shutil.copy(CASES / "flow_spef_whole.spef", tmp_path / "d2d_rx_final.spef")
    with pytest.raises(run.FlowError):
        run.extract("d2d_rx", places, tmp_path, env)


def test_split_net_fails_the_bench_without_figures(tmp_path, monkeypatch, capsys):
    def extract(top, places, work, env):
        raise run.FlowError(f"{top}: {top}_final.spef: 1 of 4 nets are not whole: net2433 is in 2 pieces")

    def time_corner(top, corner, places, work, env, rate):
        raise AssertionError("timed without parasitics")

    fake_flow(tmp_path, monkeypatch, time_corner)
    monkeypatch.setattr(run, "extract", extract)
    assert run.main() != 0
    captured = capsys.readouterr()
    assert all(line.startswith("cpu_s") for line in captured.out.splitlines())
    assert "net2433" in captured.err
