import numpy as np
import pytest

from pirwave import phase

PERIOD = 2.5e-9


def edges(degrees, cycles=4, start=1e-9):
    """Rising edges of four phases at the given offsets from P0, in degrees."""
    return [start + np.arange(cycles + 1) * PERIOD + d / 360.0 * PERIOD for d in degrees]


def test_exact_quadrature():
    table = phase.phase_table(edges([0, 90, 180, 270]))
    assert table.shape == (4, 4)
    assert np.allclose(table, [0, 90, 180, 270])
    assert phase.worst(phase.step_errors(table)) < 1e-9
    assert phase.worst(phase.cumulative_errors(table)) < 1e-9


def test_known_phases_and_sign():
    table = phase.phase_table(edges([0, 95, 180, 262]))
    steps = phase.step_errors(table)[0]
    assert np.allclose(steps, [5, -5, -8, 8])
    assert np.allclose(phase.cumulative_errors(table)[0], [0, 5, 0, -8])
    assert phase.worst(steps) == pytest.approx(8)


@pytest.mark.parametrize("order", [(3, -7), (-7, 3)])
def test_unequal_errors_either_order(order):
    first, second = order
    table = phase.phase_table(edges([0, 90 + first, 180 + first, 270 + first + second]))
    assert phase.worst(phase.step_errors(table)) == pytest.approx(7)
    assert phase.worst(phase.cumulative_errors(table)) == pytest.approx(max(abs(first), abs(first + second)))


def test_two_periods_is_far_off():
    # a line locked at two periods puts P2 on P0 and P3 on P1
    table = phase.phase_table(edges([0, 180, 1, 181]))
    assert phase.worst(phase.step_errors(table)) > 80


def test_edges_outside_the_cycles_are_ignored():
    phases = edges([0, 90, 180, 270])
    phases[3] = np.concatenate([[phases[3][0] - PERIOD], phases[3]])
    assert np.allclose(phase.phase_table(phases), [0, 90, 180, 270])


def test_missing_edge_fails():
    phases = edges([0, 90, 180, 270])
    phases[2] = np.delete(phases[2], 1)
    with pytest.raises(ValueError, match="P2 has 0 edges"):
        phase.phase_table(phases)


def test_extra_edge_fails():
    phases = edges([0, 90, 180, 270])
    phases[1] = np.sort(np.append(phases[1], phases[1][1] + 0.1 * PERIOD))
    with pytest.raises(ValueError, match="P1 has 2 edges"):
        phase.phase_table(phases)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        phase.phase_table(edges([0, 90, 180]))
    with pytest.raises(ValueError):
        phase.phase_table([[1e-9], [], [], []])
    with pytest.raises(ValueError):
        phase.worst([])


def test_first_rise_after():
    assert phase.first_rise_after([1.0, 2.0, 3.0], 1.5) == 2.0
    with pytest.raises(ValueError):
        phase.first_rise_after([1.0, 2.0], 2.5)


def taps(delays, cycles=4, start=1e-9):
    """Rising edges of a chain of taps with the given link delays (seconds)."""
    offsets = np.concatenate([[0.0], np.cumsum(delays)])
    return [start + np.arange(cycles) * PERIOD + d for d in offsets]


def test_chain_delays_known_answer():
    links = [600e-12, 650e-12, 625e-12, 700e-12]
    found = phase.chain_delays(taps(links))
    assert found.shape == (4, 4)
    assert np.allclose(found, links)
    assert np.sum(found, axis=1) == pytest.approx([2.575e-9] * 4)


@pytest.mark.parametrize("links", [[550e-12, 700e-12], [700e-12, 550e-12]])
def test_chain_delays_unequal_either_order(links):
    found = phase.chain_delays(taps(links)).mean(axis=0)
    assert np.allclose(found, links)


def test_chain_delays_drop_edges_past_the_record():
    edges = taps([625e-12] * 4)
    edges[4] = edges[4][:-1]
    found = phase.chain_delays(edges)
    assert found.shape == (3, 4)
    assert np.allclose(found, 625e-12)


def test_chain_delays_lost_edge_fails():
    edges = taps([625e-12] * 4)
    edges[2] = np.delete(edges[2], 1)
    with pytest.raises(ValueError, match="same edge of tap 2"):
        phase.chain_delays(edges)


def test_chain_delays_garbled_input_fails():
    with pytest.raises(ValueError):
        phase.chain_delays([[1e-9]])
    with pytest.raises(ValueError):
        phase.chain_delays([[1e-9, 2e-9], []])
    with pytest.raises(ValueError):
        phase.chain_delays([[2e-9, 1e-9], [3e-9]])
    with pytest.raises(ValueError):
        phase.chain_delays([[5e-9], [1e-9]])
