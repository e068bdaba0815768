import re
from pathlib import Path

import numpy as np
import pytest

from pirwave.lane_measure import (align, band_intervals, clock_spacing, energy, eye_opening, pair_spacing,
                                  lane_energy, level_drift, model_error_pct, sample_words, time_below)
from pirwave.prbs import prbs7

CASES = Path(__file__).resolve().parent / "cases"

UI = 625e-12


def nrz(bits, rise, skew=None, linger=None, amplitude=0.3, step=1e-12):
    """Differential NRZ with linear edges of RISE (full swing).

    SKEW moves edge n by skew[n]. LINGER {n: time} holds edge n at 40 mV past zero for that time
    after it crosses zero, as a trace that leaves the threshold band late.
    """
    level = np.where(np.asarray(bits) > 0, amplitude, -amplitude)
    points = [(0.0, level[0])]
    for n in range(1, len(bits)):
        if level[n] == level[n - 1]:
            continue
        middle = n * UI + (0.0 if skew is None else skew[n])
        points.append((middle - rise / 2, level[n - 1]))
        hold = (linger or {}).get(n, 0.0)
        if hold:
            near = 0.04 * np.sign(level[n])
            reach = rise * abs(near) / (2 * amplitude)
            points += [(middle + reach, near), (middle + reach + hold, near)]
        points.append((middle + hold + rise / 2, level[n]))
    stop = (len(bits) + 1) * UI
    points.append((stop, level[-1]))
    time = np.arange(0, stop, step)
    at, value = zip(*points)
    return time, np.interp(time, at, value)


def test_band_intervals_of_one_ramp():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([-1.0, 1.0, 1.0])
    assert band_intervals(t, v, 0.25).ravel() == pytest.approx([0.375, 0.625])


def test_eye_of_clean_edges():
    # 100 ps full-swing edges at +-0.3 V spend 100 * 0.1 / 0.6 ps inside +-50 mV
    bits = prbs7(127)
    time, value = nrz(bits, 100e-12)
    width, centre = eye_opening(time, value, UI, 0.5 * UI, 127 * UI)
    assert width == pytest.approx(UI - 100e-12 / 6, abs=1e-12)
    assert centre == pytest.approx(UI / 2, abs=2e-12)


def test_eye_shrinks_with_a_late_edge():
    # one edge 150 ps late takes 150 ps off the right side of the eye
    bits = prbs7(127)
    skew = np.zeros(127)
    late = int(np.nonzero(np.diff(bits))[0][10]) + 1
    skew[late] = 150e-12
    time, value = nrz(bits, 100e-12, skew)
    width, _ = eye_opening(time, value, UI, 0.5 * UI, 127 * UI)
    assert width == pytest.approx(UI - 100e-12 / 6 - 150e-12, abs=1e-12)


def test_eye_threshold_band_counts_not_the_zero_crossing():
    # an edge that crosses zero on time but leaves the band 200 ps late closes the eye by 200 ps
    bits = prbs7(127)
    edge = int(np.nonzero(np.diff(bits))[0][20]) + 1
    time, value = nrz(bits, 100e-12, linger={edge: 200e-12})
    width, _ = eye_opening(time, value, UI, 0.5 * UI, 127 * UI)
    assert width == pytest.approx(UI - 100e-12 / 6 - 200e-12, abs=1e-12)


def test_eye_closed_and_missing():
    time = np.linspace(0, 10 * UI, 1000)
    assert eye_opening(time, 0.01 * np.sin(time / UI), UI, 0, 10 * UI)[0] == 0.0
    with pytest.raises(ValueError):
        eye_opening(time, np.full(time.size, 0.3), UI, 0, 10 * UI)
    with pytest.raises(ValueError):
        eye_opening(time, np.full(time.size, np.nan), UI, 0, 10 * UI)
    with pytest.raises(ValueError):
        eye_opening(time, 0.3 * np.sin(time / UI), UI, 0, 11 * UI)


def test_sampling_with_setup_and_hold():
    time = np.linspace(0, 10e-9, 10001)
    clock_edges = np.array([2e-9, 4e-9, 6e-9])
    early = np.where(time > 1.0e-9, 1.2, 0.0)
    late_setup = np.where(time > 3.97e-9, 1.2, 0.0)
    late_hold = np.where(time > 6.02e-9, 1.2, 0.0)
    bits, violations = sample_words(time, [early, late_setup, late_hold], clock_edges, 0.6, 50e-12, 30e-12)
    assert bits.tolist() == [[1, 0, 0], [1, 1, 0], [1, 1, 0]]
    assert violations.tolist() == [[False, False, False], [False, True, False], [False, False, True]]
    with pytest.raises(ValueError):
        sample_words(time, [early[:-1]], clock_edges, 0.6, 50e-12, 30e-12)
    with pytest.raises(ValueError):
        sample_words(time, [early], [9.99e-9], 0.6, 50e-12, 30e-12)


def test_align_finds_a_known_offset():
    sent = prbs7(300)
    received = sent[37:237].copy()
    offset, errors, compared, wrong = align(received, sent, range(0, 60), first_valid=40)
    assert (offset, errors, compared) == (37, 0, 197)


@pytest.mark.parametrize("order", [1, -1])
def test_align_picks_the_fewest_errors_in_either_order(order):
    sent = prbs7(300)
    received = sent[37:237].copy()
    received[[20, 90]] ^= 1
    offsets = [37, 40][::order]
    offset, errors, _, wrong = align(received, sent, offsets)
    assert (offset, errors) == (37, 2)
    assert wrong.tolist() == [20, 90]

    # the same errors planted the other way round lose to a clean neighbour
    shifted = sent[38:238].copy()
    offset, errors, _, _ = align(shifted, sent, [37, 38][::order])
    assert (offset, errors) == (38, 0)


def test_align_counts_violations_and_rejects_bad_input():
    sent = prbs7(200)
    received = sent[5:150].copy()
    flags = np.zeros(received.size, dtype=bool)
    flags[3] = True
    assert align(received, sent, [5], violations=flags)[1] == 1
    with pytest.raises(ValueError):
        align(received, sent, [5], violations=flags[:-1])
    with pytest.raises(ValueError):
        align(received + 2, sent, [5])
    with pytest.raises(ValueError):
        align(received[:10], sent, [5])


def test_energy_of_a_known_current():
    time = np.linspace(0, 20e-9, 2001)
    current = np.where(time < 10e-9, 1e-3, 3e-3)
    assert energy(time, current, 1.2, 0, 10e-9) == pytest.approx(12e-12, rel=1e-3)
    assert energy(time, current, 1.2, 5e-9, 15e-9) == pytest.approx(1.2 * (5e-12 + 15e-12), rel=2e-3)
    with pytest.raises(ValueError):
        energy(time, current, 1.2, 5e-9, 25e-9)
    with pytest.raises(ValueError):
        energy(time, current[:-1], 1.2, 0, 10e-9)


def test_level_drift_ignores_ripple():
    # 10 mV/ns ramp with 50 mV of ripple at the averaging period
    time = np.linspace(0, 20e-9, 20001)
    value = 0.6 + 1e7 * time + 0.025 * np.sin(2 * np.pi * time / 2.5e-9)
    drift = level_drift(time, value, 5e-9, 15e-9, 2.5e-9)
    assert drift == pytest.approx(0.075, abs=1e-4)
    assert level_drift(time, value[::-1], 5e-9, 15e-9, 2.5e-9) == pytest.approx(-0.075, abs=1e-4)
    with pytest.raises(ValueError):
        level_drift(time, value, 5e-9, 8e-9, 2.5e-9)
    with pytest.raises(ValueError):
        level_drift(time, value, 5e-9, 25e-9, 2.5e-9)


def test_time_below_a_level():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([1.0, 1.0, -1.0, -1.0, 1.0])
    # below zero from 1.5 to 3.5
    assert time_below(time, value, 0.0, 0.0, 4.0) == pytest.approx(2.0)
    assert time_below(time, value, 0.0, 2.0, 4.0) == pytest.approx(1.5)
    assert time_below(time, -value, 0.0, 0.0, 4.0) == pytest.approx(2.0)
    assert time_below(time, value, 2.0, 0.0, 4.0) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        time_below(time, np.array([1.0, np.nan, 1.0, 1.0, 1.0]), 0.0, 0.0, 4.0)


def test_clock_spacing_finds_the_odd_step():
    edges = np.concatenate([np.arange(8) * UI, [8 * UI + 50e-12]])
    shortest, longest = clock_spacing(edges[::-1])
    assert shortest == pytest.approx(UI)
    assert longest == pytest.approx(UI + 50e-12)
    shortest, _ = clock_spacing(np.concatenate([np.arange(8) * UI, [8 * UI - 70e-12]]))
    assert shortest == pytest.approx(UI - 70e-12)
    with pytest.raises(ValueError):
        clock_spacing([0.0, UI])


def test_lane_energy_shares():
    parts = {"vtx": 8.0, "vrep": 16.0, "vrx": 4.0, "vph": 2.0, "vck": 16.0, "vrk": 32.0, "vcb": 8.0, "vdl": 8.0}
    result = lane_energy(parts, bits=2, lanes=16)
    assert result["tx"] == pytest.approx(4.0)
    assert result["repeaters"] == pytest.approx(4.0)
    assert result["rx"] == pytest.approx(2.0)
    assert result["phase_clocks"] == pytest.approx((1.0 + 1.0 / 16) / 2)
    assert result["clock"] == pytest.approx((16 + 16 + 8 + 8) / 16 / 2)
    assert result["total"] == pytest.approx(4 + 4 + 2 + 17 / 32 + 1.5)
    with pytest.raises(ValueError):
        lane_energy({k: v for k, v in parts.items() if k != "vph"}, bits=2)
    with pytest.raises(ValueError):
        lane_energy(parts, bits=0)


@pytest.mark.parametrize("model, transistor, error", [(500.0, 400.0, 25.0), (400.0, 500.0, 20.0)])
def test_model_error_over_the_transistor_eye(model, transistor, error):
    assert model_error_pct(model, transistor) == pytest.approx(error)


def test_model_error_needs_an_open_eye():
    with pytest.raises(ValueError):
        model_error_pct(400.0, 0.0)
    with pytest.raises(ValueError):
        model_error_pct(float("nan"), 400.0)


def test_pair_spacing_of_a_known_ring():
    period = 4 * UI
    base = np.arange(10) * period
    offsets = [0.0, 600e-12, 1250e-12, 1900e-12]
    edges = [base + offset for offset in offsets]
    steps = pair_spacing(edges, 0.0, 9 * period)
    means = [mean for mean, _, _ in steps]
    assert means == pytest.approx([600e-12, 650e-12, 650e-12, 600e-12], abs=1e-15)


def test_pair_spacing_keeps_the_ring_order_and_the_spread():
    period = 4 * UI
    base = np.arange(12) * period
    jitter = np.where(np.arange(12) % 2 == 0, 40e-12, -40e-12)
    edges = [base, base + UI + jitter, base + 2 * UI, base + 3 * UI]
    steps = pair_spacing(edges, 0.0, 11 * period)
    assert steps[0][1] == pytest.approx(UI - 40e-12) and steps[0][2] == pytest.approx(UI + 40e-12)
    assert steps[1][1] == pytest.approx(UI - 40e-12) and steps[1][2] == pytest.approx(UI + 40e-12)
    assert steps[2][2] - steps[2][1] == pytest.approx(0.0, abs=1e-15)
    # the same clocks named in the other order run the ring backwards: three UI a step
    backwards = pair_spacing(edges[::-1], 0.0, 11 * period)
    assert backwards[0][0] == pytest.approx(3 * UI, abs=1e-12)


def test_pair_spacing_needs_edges():
    with pytest.raises(ValueError):
        pair_spacing([[0.0, 1e-9]], 0.0, 1e-9)
    with pytest.raises(ValueError):
        pair_spacing([[0.0], [UI]], 0.0, 1e-9)
    with pytest.raises(ValueError):
        pair_spacing([[0.0, np.nan, 2e-9], [UI, 2e-9, 3e-9]], 0.0, 3e-9)


# DLL settling

def test_phase_offsets_of_a_known_ring():
    from pirwave.lane_measure import phase_offsets

    period = 4 * UI
    base = np.arange(6) * period
    edges = [base, base + 600e-12, base + 1250e-12, base + 1900e-12]
    times, offsets = phase_offsets(edges, 0.0, 5 * period + 1950e-12, period)
    assert times == pytest.approx(base, abs=1e-15)
    assert offsets == pytest.approx(np.tile([600e-12, 1250e-12, 1900e-12], (6, 1)), abs=1e-15)
    # the last edge's phase 3 falls after the window, so that row goes
    times, _ = phase_offsets(edges, 0.0, 5 * period + 1800e-12, period)
    assert times.size == 5


def test_phase_offsets_need_edges():
    from pirwave.lane_measure import phase_offsets

    with pytest.raises(ValueError):
        phase_offsets([np.arange(4) * 1e-9], 0.0, 4e-9, 2.5e-9)
    with pytest.raises(ValueError):
        phase_offsets([[0.0, np.nan], [0.5e-9, 1e-9]], 0.0, 4e-9, 2.5e-9)
    with pytest.raises(ValueError):
        phase_offsets([[0.0, 2.5e-9], []], 0.0, 4e-9, 2.5e-9)


def test_spacing_errors_against_the_last_rows_known_answer():
    from pirwave.lane_measure import settled_offsets, spacing_errors

    offsets = np.array([[612.0, 1250.0], [603.0, 1246.0], [600.0, 1251.0], [600.0, 1249.0]]) * 1e-12
    reference = settled_offsets(offsets, 2)
    assert reference == pytest.approx([600e-12, 1250e-12], abs=1e-16)
    assert spacing_errors(offsets, reference) == pytest.approx([12e-12, -4e-12, 1e-12, -1e-12], abs=1e-16)


@pytest.mark.parametrize("row, worst", [((603.0, 1243.0), -7e-12), ((597.0, 1257.0), 7e-12)])
def test_spacing_errors_keep_the_worst_phase_with_its_sign(row, worst):
    from pirwave.lane_measure import spacing_errors

    offsets = np.array([row, (600.0, 1250.0)]) * 1e-12
    assert spacing_errors(offsets, [600e-12, 1250e-12])[0] == pytest.approx(worst, abs=1e-16)


def test_spacing_errors_refuse_bad_input():
    from pirwave.lane_measure import settled_offsets, spacing_errors

    with pytest.raises(ValueError):
        settled_offsets(np.ones((3, 2)), 3)
    with pytest.raises(ValueError):
        settled_offsets([[1.0, np.nan], [1.0, 1.0], [1.0, 1.0]], 1)
    with pytest.raises(ValueError):
        settled_offsets([1.0, 2.0, 3.0], 1)
    with pytest.raises(ValueError):
        spacing_errors(np.ones((3, 2)), [1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        spacing_errors(np.ones((3, 2)), [1.0, np.nan])
    with pytest.raises(ValueError):
        spacing_errors(np.ones((0, 2)), [1.0, 1.0])


def test_settling_time_known_answer():
    from pirwave.lane_measure import settling_time

    times = np.arange(9) * 2.5e-9
    errors = np.array([20.0, -9.0, 6.0, 4.0, 3.0, -6.0, 2.0, 1.0, 0.0]) * 1e-12
    assert settling_time(times, errors, 5e-12) == pytest.approx(15e-9)
    assert settling_time(times, errors, 10e-12) == pytest.approx(2.5e-9)
    assert settling_time(times, errors / 10, 5e-12) == 0.0


def test_settling_time_refuses_an_unsettled_or_garbled_record():
    from pirwave.lane_measure import settling_time

    times = np.arange(4) * 1e-9
    with pytest.raises(ValueError):
        settling_time(times, [1e-12, 1e-12, 1e-12, 8e-12], 5e-12)
    with pytest.raises(ValueError):
        settling_time(times, [1e-12, np.nan, 1e-12, 1e-12], 5e-12)
    with pytest.raises(ValueError):
        settling_time(times[:3], [1e-12] * 4, 5e-12)
    with pytest.raises(ValueError):
        settling_time(times[::-1], [1e-12] * 4, 5e-12)
    with pytest.raises(ValueError):
        settling_time(times, [1e-12] * 4, 0.0)


# lane bench progress

@pytest.fixture(scope="module")
def lane():
    from benches import lane as bench
    return bench


def test_model_run_characterises_side_by_side_and_says_each_step(lane, tmp_path, monkeypatch, capsys):
    import os

    from pirwave import characterise, model
    from tb import runner

    tables = model.load_tables(characterise.ROOT / "tests" / "cases" / "model_tables_tt.json")
    asked = {}

    def fake_characterise(folder, jobs=1, ui_ps=model.UI_PS, progress=None):
        asked.update(jobs=jobs, progress=progress)
        return tables

    def fake_train(tables_path, folder, seed=1):
        return {"train_us": 13.5, "wake_us": 1.4, "phase": [0] * 16, "trim": [11] * 16, "failed_lanes": [],
                "passed": True, "cpu_s": 31.5}

    monkeypatch.setattr(characterise, "characterise", fake_characterise)
    monkeypatch.setattr(runner, "train", fake_train)
    progress = lane.Progress("model tt")
    figures, cpu, _, _ = lane.model_run(tmp_path, lane.Timing(1.6), progress)
    assert asked["jobs"] == min(5, len(os.sched_getaffinity(0)))
    assert asked["progress"] is progress
    assert cpu["cpu_s_logic"] == 31.5 and figures["trim_code"] == 11
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == "model tt: logic on the model started"
    assert re.fullmatch(r"model tt: logic on the model done, 32 CPU-s in \d+ s", lines[1])


def test_transistor_lane_says_each_step_in_order(lane, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PIRWAVE_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(lane, "neighbour_shift", lambda *args: (3e-12, 30.2))
    monkeypatch.setattr(lane, "dll_start", lambda *args: (({"vctl_start_v": 0.7}, {}), 6.6))
    monkeypatch.setattr(lane, "clock_state", lambda *args: ({}, 28.3))

    def whole_lane(*args):
        raise lane.LaneError("stopped here")

    monkeypatch.setattr(lane, "simulate", whole_lane)
    with pytest.raises(lane.LaneError):
        lane.transistor_lane(tmp_path, 0, 11, 0.65, "test", lane.Timing(1.6), progress=lane.Progress("lane tt"))
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 8
    assert [line.split(",")[0] for line in lines[:7]] == [
        "lane tt: launch pass started", "lane tt: launch pass done",
        "lane tt: DLL start decks started", "lane tt: DLL start decks done",
        "lane tt: clock lane at rest started", "lane tt: clock lane at rest done",
        "lane tt: whole lane deck on phase 0 trim 11 started"]
    assert re.fullmatch(r"lane tt: launch pass done, 30 CPU-s in \d+ s", lines[1])
    assert re.fullmatch(r"lane tt: whole lane deck on phase 0 trim 11 stopped after \d+ s", lines[7])
    for line in lines:
        assert not re.match(r"^\s*(Error|ERROR|Fatal|error:)", line)
        assert not re.match(r"^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.eE]+", line)


# sampling position, wander and margins

def sa_clock_edges(first, count, jitter=None):
    """Rising edges every four UI from FIRST, edge n moved by jitter[n]."""
    edges = first + 4 * UI * np.arange(count)
    return edges + (0.0 if jitter is None else np.asarray(jitter))


def test_sa_position_and_margins_known_answer():
    from pirwave.lane_measure import sa_positions
    time, diff = nrz(prbs7(80), rise=60e-12)
    # data crosses at whole UIs; the band at +-50 mV of a 60 ps full-swing ramp is 10 ps wide
    clocks = [sa_clock_edges(8 * UI + 300e-12 + k * UI, 16) for k in range(4)]
    result = sa_positions(time, diff, clocks, UI, 6 * UI, 74 * UI, setup=-50e-12, hold=70e-12)
    # the opening runs from 5 to 620 ps; the window from 350 to 370 ps after the crossing
    for sa in result:
        assert sa["position"] == pytest.approx(300e-12, abs=0.5e-12)
        assert sa["wander"] == pytest.approx(0.0, abs=0.5e-12)
        assert sa["early"] == pytest.approx(345e-12, abs=1e-12)
        assert sa["late"] == pytest.approx(250e-12, abs=1e-12)


def test_sa_margins_follow_setup_and_hold_each_way():
    from pirwave.lane_measure import sa_positions
    time, diff = nrz(prbs7(80), rise=60e-12)
    clocks = [sa_clock_edges(8 * UI + 300e-12, 16)]
    one = sa_positions(time, diff, clocks, UI, 6 * UI, 74 * UI, setup=40e-12, hold=10e-12)[0]
    other = sa_positions(time, diff, clocks, UI, 6 * UI, 74 * UI, setup=10e-12, hold=40e-12)[0]
    # window 260..310 ps, then 290..340 ps after the crossing
    assert one["early"] == pytest.approx(255e-12, abs=1e-12) and one["late"] == pytest.approx(310e-12, abs=1e-12)
    assert other["early"] == pytest.approx(285e-12, abs=1e-12) and other["late"] == pytest.approx(280e-12, abs=1e-12)


def test_sa_wander_and_the_worst_edge_sets_the_margin():
    from pirwave.lane_measure import sa_positions
    time, diff = nrz(prbs7(80), rise=60e-12)
    jitter = np.zeros(16)
    jitter[3], jitter[9] = 30e-12, -20e-12
    clocks = [sa_clock_edges(8 * UI + 300e-12, 16, jitter)]
    sa = sa_positions(time, diff, clocks, UI, 6 * UI, 74 * UI, setup=-50e-12, hold=70e-12)[0]
    assert sa["wander"] == pytest.approx(50e-12, abs=0.5e-12)
    assert sa["position"] == pytest.approx(300e-12 + 10e-12 / 16, abs=0.5e-12)
    assert sa["early"] == pytest.approx(325e-12, abs=1e-12)
    assert sa["late"] == pytest.approx(220e-12, abs=1e-12)


def test_sa_position_wraps_round_the_crossing():
    from pirwave.lane_measure import sa_positions
    time, diff = nrz(prbs7(80), rise=60e-12)
    jitter = np.zeros(16)
    jitter[::2] = 20e-12
    clocks = [sa_clock_edges(8 * UI + 615e-12, 16, jitter)]
    sa = sa_positions(time, diff, clocks, UI, 6 * UI, 74 * UI, setup=-50e-12, hold=70e-12)[0]
    assert sa["position"] == pytest.approx(0.0, abs=0.5e-12) or sa["position"] == pytest.approx(UI, abs=0.5e-12)
    assert sa["wander"] == pytest.approx(20e-12, abs=0.5e-12)


def test_sa_positions_refuse_bad_input():
    from pirwave.lane_measure import sa_positions
    time, diff = nrz(prbs7(80), rise=60e-12)
    clocks = [sa_clock_edges(8 * UI + 300e-12, 16)]
    with pytest.raises(ValueError):
        sa_positions(time, diff, [clocks[0][:1]], UI, 6 * UI, 74 * UI, setup=-50e-12, hold=70e-12)
    with pytest.raises(ValueError):
        sa_positions(time, diff, [np.array([np.nan, 1e-9, 2e-9])], UI, 6 * UI, 74 * UI, setup=-50e-12, hold=70e-12)
    with pytest.raises(ValueError):
        sa_positions(time, diff, clocks, UI, 6 * UI, 74 * UI, setup=-70e-12, hold=50e-12)
    garbled = diff.copy()
    garbled[5000] = np.nan
    with pytest.raises(ValueError):
        sa_positions(time, garbled, clocks, UI, 6 * UI, 74 * UI, setup=-50e-12, hold=70e-12)
    with pytest.raises(ValueError):
        sa_positions(time, np.zeros_like(diff), clocks, UI, 6 * UI, 74 * UI, setup=-50e-12, hold=70e-12)


def test_position_error_takes_the_worst_sa_with_its_sign_either_order():
    from pirwave.lane_measure import position_error
    assert position_error([100.0, 200.0], [110.0, 150.0], 625.0) == (1, pytest.approx(50.0))
    assert position_error([200.0, 100.0], [150.0, 110.0], 625.0) == (0, pytest.approx(50.0))
    assert position_error([100.0, 150.0], [110.0, 200.0], 625.0) == (1, pytest.approx(-50.0))
    # across the wrap: 10 ps against 615 ps is 20 ps late, not 605 early
    assert position_error([10.0], [615.0], 625.0) == (0, pytest.approx(20.0))
    with pytest.raises(ValueError):
        position_error([1.0, 2.0], [1.0], 625.0)
    with pytest.raises(ValueError):
        position_error([], [], 625.0)


def test_lane_deck_routes_the_clock_over_its_shielded_route(lane):
    deck = lane.lane_deck([], ["eye"], 0, 11, 20e-9, {}, 0.0, 1.2, "full.dat", lane.Timing(1.6))
    assert re.search(r"^Xrk ckt ckc kat kac rkt rkc rka rkac vrk 0 route_clock$", deck, re.M)
    assert re.search(r"^Xrt txt txc agt agc rxt rxc ago agco vrep 0 route$", deck, re.M)
    for k in range(4):
        assert re.search(rf"^Xwphase{k} p{k} 0 cparasitic c=160f$", deck, re.M)


def test_p0_is_placed_against_the_data_as_the_model_places_it(lane):
    from pirwave import characterise, model
    from pirwave.lane_measure import wrap

    tables = model.load_tables(characterise.ROOT / "tests" / "cases" / "model_tables_tt.json")
    there = model.p0_position(tables)
    timing = lane.Timing(1.6)
    time = np.arange(0.0, 60e-9, 5e-12)
    # data crossing 100 ps into every UI, and P0 edges 300 ps after a crossing once a period
    eye = 0.3 * np.sin(np.pi * (time - 100e-12) / UI)
    sense = [np.arange(2e-9, 58e-9, 4 * UI) + k * UI for k in range(4)]
    for after in (300e-12, 250e-12):
        p0 = np.arange(3 * UI, 58e-9, 4 * UI) + 100e-12 + after
        placed = lane.sampling_place(time, eye, sense, p0, 0, 11, 5e-9, 55e-9, timing, tables)
        assert placed["p0_position_ps"] == pytest.approx(after * 1e12, abs=0.5)
        assert placed["p0_model_position_ps"] == pytest.approx(there)
        assert placed["p0_position_error_ps"] == pytest.approx(wrap(after * 1e12 - there, 625.0), abs=0.5)
        assert placed["p0_wander_ps"] == pytest.approx(0.0, abs=0.5)


# ngspice's ASCII raw form, two points of three nodes and a current
TWO_POINTS = """Title: two points of three nodes
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
	0	time	time
	1	v(ckt)	voltage
	2	v(Xrk.xseg4.T_5)	voltage
	3	i(vck)	current
	4	ref	voltage
Values:
 0	9.98e-09
	1.0e-03
	1.14
	-2.5e-05
	0.0
 1	1.0e-08
	2.0e-03
	1.13
	-3.5e-05
	4.0e-03
"""


def test_last_point_of_a_raw_file_gives_the_node_voltages(lane):
    text = TWO_POINTS
    assert lane.last_point(text) == {"ckt": 2.0e-3, "xrk.xseg4.t_5": 1.13, "ref": 4.0e-3}
    # a file cut inside its last point, or no raw file at all, must fail
    with pytest.raises(lane.LaneError):
        lane.last_point(text.rsplit("\n", 3)[0])
    with pytest.raises(lane.LaneError):
        lane.last_point("ckt = 0.0\n")


def test_raw_point_at_a_written_time(lane):
    assert lane.raw_point(TWO_POINTS, 9.98e-9) == {"ckt": 1.0e-3, "xrk.xseg4.t_5": 1.14, "ref": 0.0}
    assert lane.raw_point(TWO_POINTS, 1e-8)["ckt"] == 2.0e-3
    with pytest.raises(lane.LaneError):
        lane.raw_point(TWO_POINTS, 9.99e-9)
    with pytest.raises(lane.LaneError):
        lane.raw_point(TWO_POINTS.rsplit("\n", 3)[0], 1e-8)

def test_first_level_of_a_pwl_source(lane):
    assert lane._first_level("Vkt kts 0 PWL(0 1.14 1e-09 1.14 1.04e-09 0)") == pytest.approx(1.14)
    assert lane._first_level("Vkc kcs 0 PWL(0 0 1e-09 0)") == 0.0
    with pytest.raises(lane.LaneError):
        lane._first_level("Vkt kts 0 1.14")


def test_lane_deck_spines_and_vbias_load_as_in_the_model_decks(lane):
    import re

    from pirwave import characterise

    deck = lane.lane_deck([], ["eye"], 0, 18, 2e-9, {"vctl": 0.8}, 0.0, 1.2, "full.dat", lane.Timing(1.6))
    trim = characterise.trim_deck(0.8, 1.2)[0]
    for k in range(4):
        assert re.search(rf"^X\w+ p{k} 0 cparasitic c={characterise.SPINE_WIRE_FF}f$", deck, re.M)
    wire = re.findall(r"^X\w+ vbias 0 cparasitic c=(\S+)$", deck, re.M)
    assert wire and set(wire) == set(re.findall(r"^X\w+ vbias\d+ 0 cparasitic c=(\S+)$", trim, re.M))
