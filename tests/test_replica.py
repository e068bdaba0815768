import shutil
import subprocess
from pathlib import Path

import pytest

from pirwave import model
from tb import reference
from tb.measure import calibration_fields, scan_codes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def linear_tables(step_ps=25.0, phases=(0.0, 625.0, 1250.0, 1875.0)):
    tables = model.load_tables(CASES / "model_tables_tt.json")
    tables["trim_ps"] = [800.0 + step_ps * code for code in range(32)]
    tables["dll_phase_ps"] = list(phases)
    return tables


# the rule

@pytest.mark.parametrize("codes, steps", [
    ([2, 27, 27, 27, 27], 25),
    ([2, 27, 27, 27, 28], 25),      # 25.25
    ([2, 27, 27, 28, 28], 26),      # 25.5, halves go up
    ([2, 27, 28, 28, 28], 26),      # 25.75
    ([0, 31, 31, 31, 31], 31),
    ([9, 0, 0, 0, 0], -9),
    ([2, None, 26, 26, 26], None),
])
def test_steps_from_scans(codes, steps):
    assert model.steps_from_scans(codes) == steps


@pytest.mark.parametrize("codes", [[2, 27, 27, 27], [2, 27, 27, 27, 27, 27], [2, 32, 27, 27, 27],
                                   [-1, 27, 27, 27, 27], [2, "27", 27, 27, 27], [True, 27, 27, 27, 27], None])
def test_garbled_scans_fail(codes):
    with pytest.raises(ValueError):
        model.steps_from_scans(codes)


@pytest.mark.parametrize("flip", [0, 1, 7, 15, 16, 30, 31, None])
def test_binary_search_finds_the_first_one(flip):
    probes = []

    def read(code):
        probes.append(code)
        return flip is not None and code >= flip

    assert model.first_flip(read) == flip
    # five probes, and a sixth of code 31 on its own before the search may end there
    assert len(probes) == (6 if flip in (31, None) else 5)
    if flip in (31, None):
        assert probes[-1] == 31


def test_scan_phases():
    assert [model.replica_phases(s) for s in range(5)] == [(0, 0), (1, 0), (2, 1), (3, 2), (0, 3)]
    with pytest.raises(ValueError):
        model.replica_phases(5)


@pytest.mark.parametrize("select, phase", [(0b0000, None), (0b0001, 0), (0b0100, 2), (0b1000, 3)])
def test_one_hot(select, phase):
    assert model.one_hot(select) == phase


@pytest.mark.parametrize("select", [0b0011, 0b1001, 16, -1, "1", None])
def test_one_hot_refuses_two_phases_or_garbage(select):
    with pytest.raises(ValueError):
        model.one_hot(select)


# the replica on its tables

def test_measured_steps_of_a_linear_trim():
    # 25 ps a step and 625 ps a phase: t0 is the first step above the 25 ps offset, the boundaries
    # the first above 650 ps
    codes, steps = model.measured_steps(linear_tables(25.0))
    assert codes == [2, 27, 27, 27, 27]
    assert steps == 25


def test_measured_steps_follow_the_step_size():
    _, fine = model.measured_steps(linear_tables(22.0))
    _, coarse = model.measured_steps(linear_tables(44.0))
    assert fine == 28      # 625 / 22 = 28.4
    assert coarse == 14    # 625 / 44 = 14.2
    assert model.measured_steps(linear_tables(12.5))[1] is None


def test_unequal_phase_steps_average_out():
    codes, steps = model.measured_steps(linear_tables(25.0, (0.0, 600.0, 1250.0, 1900.0)))
    assert codes == [2, 26, 28, 28, 26]
    assert steps == 25


def test_offset_cancels():
    for offset in (5.0, 30.0, 60.0):
        codes, steps = model.measured_steps(linear_tables(25.0), offset_ps=offset)
        assert steps == 25, (offset, codes)


def test_reference_later_reads_one_and_earlier_reads_zero():
    replica = model.ReplicaModel(linear_tables(25.0))
    # scanned path one phase ahead: its edge comes 625 ps early at code 0, 150 ps late at code 31
    assert replica.margin_ps(1, 0, 0) == pytest.approx(-650.0)
    assert replica.margin_ps(1, 0, 31) == pytest.approx(775.0 - 650.0)
    assert replica.decision(1, 0, 0) == 0 and replica.decision(1, 0, 31) == 1
    # the scanned path a phase late instead: the reference rose 600 ps before it at code 0
    assert replica.margin_ps(0, 1, 0) == pytest.approx(600.0)
    assert replica.decision(0, 1, 0) == 1
    # P3 to P0 wraps round the period
    assert replica.margin_ps(0, 3, 0) == pytest.approx(-650.0)


def test_short_and_long_trims():
    tables = linear_tables(25.0)
    codes, steps = model.measured_steps(tables, fault=("trim_scale", 0.5))
    assert codes[0] == 3 and codes[1:] == [None] * 4 and steps is None
    _, steps = model.measured_steps(tables, fault=("trim_scale", 2.0))
    assert steps == 13      # 12.5, half up
    with pytest.raises(ValueError):
        model.ReplicaModel(tables, fault=("trim_scale", -1.0))
    with pytest.raises(ValueError):
        model.ReplicaModel(tables, fault="short")


def test_toggle_every_eight_edges_and_the_rule_without_noise():
    replica = model.ReplicaModel(linear_tables(25.0))
    toggles = []
    for n in range(32):
        decision, toggle = replica.edge(n * 2500.0, 1, 0, 27)
        assert decision == 1
        toggles.append(toggle)
    assert toggles == ([0] * 7 + [1] * 8 + [0] * 8 + [1] * 8 + [0])
    assert replica.stats["against_rule"] == 0


def test_noise_flickers_near_the_edge_only_and_repeats_with_the_seed():
    def run(seed, code):
        replica = model.ReplicaModel(linear_tables(25.0), noise_ps=12.0, seed=seed)
        levels = [replica.edge(n * 2500.0, 1, 0, code)[0] for n in range(400)]
        return levels, replica.stats["against_rule"]

    near, flicker = run(1, 27)          # 25 ps above the edge: about 2 sigma
    assert 0 < flicker < 40
    assert run(1, 27)[0] == near
    assert run(2, 27)[0] != near
    assert run(1, 31)[1] == 0           # 125 ps above


def test_unsettled_dll_gives_random_decisions():
    tables = linear_tables(25.0)
    clock = model.ClockModel(tables)
    replica = model.ReplicaModel(tables, clock=clock)
    levels = [replica.edge(n * 2500.0, 1, 0, 31)[0] for n in range(64)]
    assert replica.stats["unsettled"] == 64
    assert 0 < sum(levels) < 64


def test_typed_corners_give_their_nearest_steps():
    # the model's rule on the three corners' tables, about 26.8, 23.2 and 27.3 steps a UI
    found = {corner: model.measured_steps(model.load_tables(CASES / f"model_tables_{corner}.json"))
             for corner in ("tt", "slow", "fast")}
    assert found["tt"] == ([2, 28, 28, 28, 29], 26)
    assert found["slow"] == ([2, 25, 25, 25, 25], 23)
    assert found["fast"] == ([2, 29, 29, 29, 29], 27)


# register fields

def test_calibration_register():
    value = (323 << 16) | (26 << 8) | (4 << 4) | 2
    assert calibration_fields(value) == {"outcome": 2, "outcome_name": "measured", "scan": 4, "result": 26,
                                         "cycles": 323}
    negative = ((256 - 9) << 8) | (4 << 4) | 3
    assert calibration_fields(negative)["result"] == -9
    assert calibration_fields(5 | 1 << 4)["outcome_name"] == "toggle time-out"


@pytest.mark.parametrize("value", [6, 7, 5 << 4, 1 << 3, 1 << 7, -1, 1 << 32, "2", None, True])
def test_garbled_calibration_register_fails(value):
    with pytest.raises(ValueError):
        calibration_fields(value)


def test_scan_codes_register():
    value = 2 | 27 << 6 | 27 << 12 | 28 << 18 | 28 << 24
    assert scan_codes(value) == [2, 27, 27, 28, 28]
    assert scan_codes(2 | 32 << 6) == [2, None, 0, 0, 0]


@pytest.mark.parametrize("value", [33, 63 << 6, 1 << 30, -1, 1 << 32, 2.0, None])
def test_garbled_scan_codes_fail(value):
    with pytest.raises(ValueError):
        scan_codes(value)


# centres in ps

def test_runs_in_order_of_delay():
    delays = {("a", k): 100.0 * k for k in range(10)}
    codes = {("a", k) for k in (1, 2, 3, 6, 7)}
    assert reference.runs_ps(codes, delays, 1000.0) == [(100.0, 300.0), (600.0, 700.0)]
    # a run over the wrap ends above the period
    codes = {("a", k) for k in (8, 9, 0, 1)}
    assert reference.runs_ps(codes, delays, 1000.0) == [(800.0, 1100.0)]
    assert reference.runs_ps(set(), delays, 1000.0) == []
    with pytest.raises(ValueError):
        reference.runs_ps({("b", 0)}, delays, 1000.0)


def test_interleaved_codes_of_two_phases_join_one_run():
    delays = {(0, k): 10.0 * k for k in range(8)}
    delays.update({(1, k): 65.0 + 10.0 * k for k in range(3)})
    codes = {(0, 5), (0, 6), (0, 7), (1, 0), (1, 1)}
    assert reference.runs_ps(codes, delays, 500.0) == [(50.0, 75.0)]


def test_centre_spans_in_ps():
    delays = {("a", k): 10.0 * k for k in range(40)}
    sure = {("a", k) for k in range(10, 20)}
    possible = sure | {("a", 8), ("a", 9), ("a", 20)}
    spans = reference.centre_spans_ps(sure, possible, delays, 400.0, 10.0)
    # possible 80 to 200, sure 100 to 190
    assert spans == [((80.0 + 190.0) / 2, (100.0 + 200.0) / 2)]
    with pytest.raises(ValueError):
        reference.centre_spans_ps(possible, sure, delays, 400.0, 10.0)


def test_centre_span_across_the_wrap_and_beside_a_narrow_run():
    delays = {("a", k): 10.0 * k for k in range(40)}
    # 360 to 30 ps always pass round the wrap at 400 ps, 40 ps sometimes
    sure = {("a", k) for k in (36, 37, 38, 39, 0, 1, 2, 3)}
    possible = sure | {("a", 4)}
    assert reference.centre_spans_ps(sure, possible, delays, 400.0, 5.0) == [(395.0, 400.0)]
    # a narrow possible run beside a wide sure one is no candidate
    narrow = {("a", 20), ("a", 21)}
    assert reference.centre_spans_ps(sure, possible | narrow, delays, 400.0, 5.0) == [(395.0, 400.0)]
    assert reference.centre_spans_ps(set(), set(), delays, 400.0, 5.0) == []


def test_runs_within_a_step_of_the_widest_tie():
    delays = {("a", k): 10.0 * k for k in range(40)}
    wide = {("a", k) for k in range(0, 10)}
    near = {("a", k) for k in range(20, 29)}
    assert len(reference.centre_spans_ps(wide | near, wide | near, delays, 400.0, 10.0)) == 2
    assert len(reference.centre_spans_ps(wide | near, wide | near, delays, 400.0, 5.0)) == 1


def test_distance_to_a_span_wraps():
    assert reference.distance_to_span_ps(150.0, (100.0, 120.0), 400.0) == pytest.approx(30.0)
    assert reference.distance_to_span_ps(390.0, (5.0, 10.0), 400.0) == pytest.approx(15.0)
    assert reference.distance_to_span_ps(110.0, (100.0, 120.0), 400.0) == 0.0


def test_code_delays_need_locked_phases():
    tables = linear_tables(25.0)
    delays = reference.code_delays_ps(tables)
    assert delays[(2, 3)] == pytest.approx(1250.0 + 875.0)
    tables["dll_phase_ps"] = None
    with pytest.raises(ValueError):
        reference.code_delays_ps(tables)


# the measurement in RTL, on a replica that flips at set codes

def test_rtl_measurement(tmp_path):
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} is not on PATH"
    image = tmp_path / "cal.vvp"
    sources = [ROOT / "rtl" / name for name in ("d2d_pkg.sv", "d2d_sync.sv", "d2d_rx_cal.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources), str(CASES / "rtl_cal_tb.sv")],
                           capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    lines = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("cal ")]
    assert [line.split() for line in done.stdout.splitlines() if line.startswith("reset")] == [["reset", "0", "0"]]
    assert len(lines) == 7
    runs = [dict(zip(("done", "outcome", "scan", "result", "cycles", "unknown", "selects", "found"), map(int, line)))
            for line in lines]
    for run in runs:
        assert run["done"] == 1 and run["unknown"] == 0 and run["selects"] == 0

    # outcome, scan, N and codes; a half rounds up, 16 and 31 are in range, 11 and -9 are not
    want = [(2, 4, 26, [2, 27, 27, 28, 28]), (2, 4, 31, [0, 31, 31, 31, 31]), (2, 4, 16, [1, 17, 17, 17, 17]),
            (4, 1, 0, [2, None, 0, 0, 0]), (3, 4, 11, [3, 14, 14, 14, 14]), (5, 2, 0, [2, 25, 0, 0, 0]),
            (3, 4, -9, [9, 0, 0, 0, 0])]
    for run, (outcome, scan, result, codes) in zip(runs, want):
        assert (run["outcome"], run["scan"], run["result"]) == (outcome, scan, result)
        assert scan_codes(run["found"]) == codes
    for run in runs[:3]:
        assert 275 <= run["cycles"] <= 375
