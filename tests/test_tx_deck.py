import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "tx.sp"

VDD = 1.2
UI = 625e-12
START = 7.5e-9
STOP = 53.2e-9


def expected_bits():
    found = re.search(r"^compose expect values ([01 ]+)$", DECK.read_text(), re.M)
    return [int(b) for b in found.group(1).split()]


def line(bits, delay, rise, fall, slow=None, runt=None):
    """PWL points of tout: linear edges centred DELAY after each bit boundary, low before bit 0.

    SLOW {bit: full-swing time} replaces the edge time at that boundary, and RUNT {bit: level}
    stops the edge there at a fraction of vdd.
    """
    level = 0.0
    points = [(0.0, 0.0)]
    previous = 0
    for k, bit in enumerate(bits):
        if bit == previous:
            continue
        span = (slow or {}).get(k, rise if bit else fall)
        middle = START + k * UI + delay
        target = (runt or {}).get(k, float(bit)) * VDD
        points += [(middle - span / 2, level), (middle + span / 2, target)]
        level = target
        previous = bit
    points.append((STOP, level))
    return points


def pwl(points, invert=False):
    return " ".join(f"{t * 1e12:.4f}p {VDD - v if invert else v:.6f}" for t, v in points)


def run_deck(tmp_path, points):
    """The deck's own analysis and measures, on ideal tout and cout lines instead of the lane."""
    text = DECK.read_text()
    analysis = text[text.index("\n.tran"):]
    body = "\n".join([
        "tx deck measures on ideal lines",
        f"Vtx vtx 0 {VDD}",
        "Rtx vtx 0 1.2k",
        f"Vclk clk200 0 PULSE(0 {VDD} 5n 40p 40p 2460p 5n)",
        f"Vt tout 0 PWL({pwl(points)})",
        f"Vc cout 0 PWL({pwl(points, invert=True)})",
    ]) + analysis
    (tmp_path / "deck.sp").write_text(body)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = dict(re.findall(r"^(tx_\w+) = (\S+)$", done.stdout, re.M))
    assert "tx_failed_measures" in figures, done.stdout[-2000:]
    return {name: float(value) for name, value in figures.items()}


def test_edges_known_answer(tmp_path):
    # 20-80 % of a linear edge is 0.6 of its full swing time
    figures = run_deck(tmp_path, line(expected_bits(), 300e-12, 100e-12, 150e-12))
    assert figures["tx_failed_measures"] == 0
    assert figures["tx_bit_errors"] == 0
    assert figures["tx_rise_2080_ps"] == pytest.approx(60.0, abs=0.5)
    assert figures["tx_rise_2080_max_ps"] == pytest.approx(60.0, abs=0.5)
    assert figures["tx_fall_2080_ps"] == pytest.approx(90.0, abs=0.5)
    assert figures["tx_fall_2080_max_ps"] == pytest.approx(90.0, abs=0.5)
    assert figures["tx_launch_delay_ps"] == pytest.approx(300.0, abs=0.5)
    assert figures["tx_delay_spread_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["tx_supply_ma"] == pytest.approx(1.0, rel=1e-3)
    assert figures["tx_energy_per_bit_pj"] == pytest.approx(0.75, rel=1e-3)


def test_edge_into_bit_0_across_the_count_start(tmp_path):
    # the edge into bit 0 crosses 50 % 25 ps before the count starts and 80 % 35 ps after it
    figures = run_deck(tmp_path, line(expected_bits(), 600e-12, 200e-12, 120e-12))
    assert figures["tx_failed_measures"] == 0
    assert figures["tx_rise_2080_ps"] == pytest.approx(120.0, abs=0.5)
    assert figures["tx_fall_2080_ps"] == pytest.approx(72.0, abs=0.5)
    assert figures["tx_launch_delay_ps"] == pytest.approx(600.0, abs=0.5)


def rising_boundaries(bits):
    return [k for k in range(1, len(bits)) if bits[k] and not bits[k - 1]]


@pytest.mark.parametrize("which", [0, -1])
def test_slowest_rise_found_first_or_last(tmp_path, which):
    bits = expected_bits()
    rises = rising_boundaries(bits)
    slow = {rises[which]: 250e-12}
    figures = run_deck(tmp_path, line(bits, 300e-12, 100e-12, 100e-12, slow=slow))
    assert figures["tx_failed_measures"] == 0
    assert figures["tx_rise_2080_max_ps"] == pytest.approx(150.0, abs=0.5)
    mean = (60.0 * (len(rises) - 1) + 150.0) / len(rises)
    assert figures["tx_rise_2080_ps"] == pytest.approx(mean, abs=0.5)
    assert figures["tx_fall_2080_max_ps"] == pytest.approx(60.0, abs=0.5)


def test_runt_edge_fails(tmp_path):
    # a rise that stops at 75 % still reads as a one but has no 80 % crossing of its own
    bits = expected_bits()
    runt = {rising_boundaries(bits)[3]: 0.75}
    figures = run_deck(tmp_path, line(bits, 300e-12, 100e-12, 100e-12, runt=runt))
    assert figures["tx_bit_errors"] == 0
    assert figures["tx_failed_measures"] > 0


def test_flat_line_fails(tmp_path):
    figures = run_deck(tmp_path, [(0.0, 0.0), (STOP, 0.0)])
    assert figures["tx_failed_measures"] > 0
