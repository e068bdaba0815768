import numpy as np
import pytest

from benches.deskew import subckt
from benches.ncal import REPLICA
from pirwave.ncal import (NO_FLIP, Search, code_step, counts_by_one, edge_in, first_flip, model_flips, n_rule,
                          phase_steps, switches_off, table_from_points)

PORTS = ("p0 p1 p2 p3 vbias r0 r1 r2 r3 s0 s1 s2 s3 b0 b1 b2 b3 b4 decision toggle vdd vss").split()


def staircase(flip):
    return lambda code: int(code >= flip)


def search(read, low=0, high=32):
    found = Search(low, high)
    probes = []
    while not found.done:
        code = found.probe()
        probes.append((code, read(code)))
        found.record(code, read(code))
    return found.result, probes


@pytest.mark.parametrize("flip", [0, 1, 2, 3, 17, 23, 27, 31])
def test_search_finds_the_first_one(flip):
    result, probes = search(staircase(flip))
    assert result == flip
    assert len(probes) <= 6
    assert first_flip(probes) == flip


def test_search_in_a_range_and_with_no_flip():
    assert search(staircase(25), 16, 32)[0] == 25
    assert search(staircase(2), 0, 8)[0] == 2
    result, probes = search(staircase(40))
    assert result == NO_FLIP
    assert first_flip(probes) == NO_FLIP


def test_search_refuses_a_wrong_probe_or_reading():
    found = Search()
    with pytest.raises(ValueError):
        found.record(8, 1)
    with pytest.raises(ValueError):
        found.record(16, 2)
    with pytest.raises(ValueError):
        found.record(16, True)
    with pytest.raises(ValueError):
        Search(8, 8)
    with pytest.raises(ValueError):
        found.result


def test_first_flip_in_either_order():
    probes = [(24, 0), (28, 1), (26, 1), (25, 0)]
    assert first_flip(probes) == 26
    assert first_flip(probes[::-1]) == 26


def test_first_flip_refuses_what_a_search_cannot_settle():
    with pytest.raises(ValueError):
        first_flip([(24, 1), (26, 0)])           # not monotone
    with pytest.raises(ValueError):
        first_flip([(24, 0), (26, 1)])           # code 25 never read
    with pytest.raises(ValueError):
        first_flip([(24, 0), (28, 0)])           # no 1, and 31 not read
    with pytest.raises(ValueError):
        first_flip([(24, 0), (24, 1)])
    with pytest.raises(ValueError):
        first_flip([])
    with pytest.raises(ValueError):
        first_flip([(32, 1)])
    with pytest.raises(ValueError):
        first_flip([(3.0, 1), (2, 0)])
    with pytest.raises(ValueError):
        first_flip([(3, 0.5)])


def test_n_rule_known_answers():
    assert n_rule(2, [25, 25, 25, 24]) == 23      # 24.75 - 2 = 22.75
    assert n_rule(1, [28, 28, 28, 28]) == 27
    assert n_rule(3, [28, 28, 28, 28]) == 25      # t0 comes off, not on
    assert n_rule(0, [23, 23, 24, 24]) == 24      # a half rounds up
    assert n_rule(0, [23, 23, 23, 24]) == 23


def test_n_rule_refuses_missing_or_garbled_scans():
    with pytest.raises(ValueError):
        n_rule(2, [25, 25, 25])
    with pytest.raises(ValueError):
        n_rule(2, [25, 25, 25, NO_FLIP])
    with pytest.raises(ValueError):
        n_rule(2, [25, 25, 25, 24.5])
    with pytest.raises(ValueError):
        n_rule(-1, [25, 25, 25, 24])


def test_model_flips_on_a_known_table():
    table = 800.0 + 25.0 * np.arange(32)
    assert model_flips(table, [625, 600, 650, 626]) == [0, 25, 24, 26, 26]
    assert model_flips(table, [900, 600, 650, 626])[1] == NO_FLIP


def test_model_flips_refuse_a_short_or_garbled_table():
    table = 800.0 + 25.0 * np.arange(32)
    with pytest.raises(ValueError):
        model_flips(table[:31], [625] * 4)
    bad = table.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        model_flips(bad, [625] * 4)
    with pytest.raises(ValueError):
        model_flips(table, [625] * 3)
    with pytest.raises(ValueError):
        model_flips(table, [625, 625, -625, 625])


def spines(steps, cycles=4, period=2500.0):
    edges = [[] for _ in range(4)]
    for n in range(cycles):
        t = 1000.0 + n * period
        for k in range(4):
            edges[k].append(t)
            t += steps[k]
    return [np.array(e) for e in edges]


def test_phase_steps_known_and_order():
    assert phase_steps(spines([600, 650, 640, 610])) == pytest.approx([600, 650, 640, 610])
    swapped = spines([600, 650, 640, 610])
    swapped[1], swapped[2] = swapped[2], swapped[1]
    with pytest.raises(ValueError):
        phase_steps(swapped)
    with pytest.raises(ValueError):
        phase_steps(swapped[:3])


def test_edge_in_takes_exactly_one():
    edges = [1.0, 3.5, 6.0]
    assert edge_in(edges, 3.0, 4.0) == 3.5
    with pytest.raises(ValueError):
        edge_in(edges, 4.0, 5.0)
    with pytest.raises(ValueError):
        edge_in(edges, 0.0, 4.0)


def test_code_step_known_slope():
    codes = [0, 1, 2, 24, 25, 28]
    assert code_step(codes, [810 + 26.9 * c for c in codes]) == pytest.approx(26.9)
    with pytest.raises(ValueError):
        code_step([4, 4], [900, 901])
    with pytest.raises(ValueError):
        code_step([1, 2], [900, np.nan])
    with pytest.raises(ValueError):
        code_step([1, 2, 3], [900, 901])


def test_table_from_points_means_and_fills():
    table, read = table_from_points([(0, 800.0), (0, 802.0), (2, 851.0), (4, 901.0)])
    assert read == [0, 2, 4]
    assert table[0] == pytest.approx(801.0)
    assert table[1] == pytest.approx(826.0)
    assert table[31] == pytest.approx(901.0)
    with pytest.raises(ValueError):
        table_from_points([(2, 851.0), (4, 901.0)])
    with pytest.raises(ValueError):
        table_from_points([(0, 800.0), (33, 901.0)])
    with pytest.raises(ValueError):
        table_from_points([(0, 800.0), (3, np.nan)])


def bits(value):
    return [value >> b & 1 for b in range(4)]


def test_divider_counts_either_way_and_by_one_only():
    assert counts_by_one([bits(v % 16) for v in range(14, 4, -1)])
    assert counts_by_one([bits(v % 16) for v in range(10, 20)])
    assert not counts_by_one([bits(v) for v in (14, 13, 11, 10)])
    with pytest.raises(ValueError):
        counts_by_one([[0, 1, 2, 0], [1, 1, 0, 0]])
    with pytest.raises(ValueError):
        counts_by_one([bits(3)])


def test_switches_off():
    assert not switches_off(16, 24)      # b3 on
    assert switches_off(24, 20)          # b3 off, b2 on
    assert switches_off(23, 24)          # carry: b0..b2 off
    assert not switches_off(0, 31)
    with pytest.raises(ValueError):
        switches_off(0, 32)


def test_replica_port_order():
    ports, parts = subckt(REPLICA, "cal_replica")
    assert ports == PORTS
    assert sum(part.cell == "rx_trim" for part in parts) == 2
