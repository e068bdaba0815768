import re
from pathlib import Path

import pytest

from benches import dll

ROOT = Path(__file__).resolve().parent.parent
CELLS = ".subckt rx_phsel p0 p1 p2 p3 s0 s1 s2 s3 out vdd vss\n.subckt rx_trim in out b0 b1 b2 b3 b4 vbias vdd vss\n"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.lower())
    assert found, text
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def instances(lines):
    """(name, nodes, cell, parameters) of the subcircuit instances."""
    found = []
    for line in lines:
        fields = line.split()
        if not fields[0].startswith("X"):
            continue
        plain = [f for f in fields if "=" not in f]
        parameters = dict(f.split("=", 1) for f in fields if "=" in f)
        found.append((fields[0], plain[1:-1], plain[-1], parameters))
    return found


def elements(lines, letter):
    return {line.split()[0]: line.split() for line in lines if line.startswith(letter)}


# spines and paths

def test_no_multiplier_on_project_cells():
    placed = instances(dll.loads(True, CELLS))
    for name, nodes, cell, parameters in placed:
        if cell in ("rx_trim", "rx_phsel", "dll_stage"):
            assert "m" not in parameters, name
    assert sum(cell == "rx_trim" for *_, cell, _ in placed) == 4
    assert sum(cell == "rx_phsel" for *_, cell, _ in placed) == 4


def test_each_spine_meets_the_lanes_and_the_replica_spine_buffers_and_its_wire():
    placed = instances(dll.loads(True, CELLS))
    buffers = {f"p{k}": 0 for k in range(4)}
    wire = {}
    for name, nodes, cell, parameters in placed:
        if cell == "sg13g2_buf_4" and nodes[1] in buffers:
            buffers[nodes[1]] += int(parameters.get("m", 1))
        if cell == "cparasitic" and nodes[0] in buffers:
            wire[nodes[0]] = number(parameters["c"])
        # the selects hang on the buffered phases, never on the spine itself
        if cell == "rx_phsel":
            assert all(node.startswith("pb") for node in nodes[:4])
    # sixteen lanes and the calibration replica
    assert buffers == {f"p{k}": 17 for k in range(4)}
    assert wire == pytest.approx({f"p{k}": 160e-15 for k in range(4)})


def test_sa_paths_select_their_own_phase_at_the_reset_code():
    placed = {name: (nodes, cell) for name, nodes, cell, _ in instances(dll.loads(True, CELLS))}
    for j in range(4):
        nodes, _ = placed[f"Xps{j}"]
        assert nodes[0] == f"pb{j}" and nodes[4:8] == ["vdd", "0", "0", "0"]
        trim, _ = placed[f"Xtr{j}"]
        assert trim[0] == nodes[8] and trim[2:7] == ["0", "0", "0", "0", "vdd"]
        assert trim[7] == "vbt"


# vbias

def test_vbias_holds_the_starver_gates_of_64_trims_and_the_replica_two():
    source = (ROOT / "cells" / "rx_trim.sp").read_text().splitlines()
    starvers = [line.split() for line in source if line.startswith("X") and line.split()[2] == "vbias"]
    assert len(starvers) == dll.STARVERS == 4
    stand_in = [p for name, nodes, cell, p in instances(dll.vbias_loads()) if nodes[1] == "vbias"]
    assert len(stand_in) == 1
    assert int(stand_in[0]["m"]) == (64 + 2) * 4
    sizes = {key: stand_in[0][key] for key in ("w", "l", "ng")}
    for fields in starvers:
        assert {key: value for key, value in (f.split("=") for f in fields if "=" in f)
                if key in sizes} == sizes


def test_kick_copies_spread_evenly_over_the_ui():
    lines = dll.vbias_loads(ui=500e-12)
    lines_t = elements(lines, "T")
    delay = {"e0": 0.0}
    for n in range(1, 16):
        fields = lines_t[f"Tlane{n}"]
        assert fields[1:5] == [f"e{n - 1}", "0", f"e{n}", "0"]
        assert "Z0=50" in fields and "rel=10" in fields
        td = [f.split("=")[1] for f in fields if f.startswith("TD=")]
        delay[f"e{n}"] = delay[f"e{n - 1}"] + number(td[0])
    assert delay["e1"] == pytest.approx(31.25e-12)
    assert delay["e15"] == pytest.approx(15 * 31.25e-12)
    taps = elements(lines, "G")
    drawn = sorted(delay[fields[3]] for name, fields in taps.items() if name.startswith("Glane"))
    assert drawn == pytest.approx([n * 31.25e-12 for n in range(16)])


def test_each_copy_draws_the_sensed_kick_at_unit_gain_from_vbias():
    lines = dll.vbias_loads()
    sense = elements(lines, "V")["Vsn"]
    assert sense[1:4] == ["vbf", "vbt", "0"]
    hold = elements(lines, "H")["Hkick"]
    assert hold[1:4] == ["hk", "0", "Vsn"]
    resistors = elements(lines, "R")
    assert resistors["Rkick"][1:3] == ["hk", "e0"] and resistors["Rend"][1:3] == ["e15", "0"]
    # a 50 ohm source into a 50 ohm line halves the sensed voltage
    share = 50.0 / (number(resistors["Rkick"][3]) + 50.0)
    for name, fields in elements(lines, "G").items():
        if name.startswith("Glane"):
            assert fields[1:3] == ["vbias", "0"]
            assert number(hold[4]) * share * number(fields[5]) == pytest.approx(1.0)


def test_quiet_copy_follows_vbias_at_dc_and_drops_the_ripple():
    lines = dll.vbias_loads()
    follow = elements(lines, "G")["Gvl"]
    assert follow[1:5] == ["0", "vbl", "vbias", "0"]
    resistor, capacitor = elements(lines, "R")["Rvl"], elements(lines, "C")["Cvl"]
    assert number(follow[5]) * number(resistor[3]) == pytest.approx(1.0)
    assert number(resistor[3]) * number(capacitor[3]) == pytest.approx(5e-9)
    assert elements(lines, "E")["Evf"][1:] == ["vbf", "0", "vbl", "0", "1"]


# refusals and the light load

@pytest.mark.parametrize("missing", ["rx_phsel", "rx_trim"])
def test_missing_cell_fails(missing):
    cells = "".join(line + "\n" for line in CELLS.splitlines() if missing not in line)
    with pytest.raises(dll.BenchError, match=missing):
        dll.loads(True, cells)


def test_garbled_netlist_fails():
    with pytest.raises(dll.BenchError):
        dll.loads(True, ".subckt rx_trimx in out\n.subckt rx_phsel_old p0\n")


def test_light_load_has_no_kick_copies():
    lines = dll.loads(False, "")
    assert not any(line.startswith(("G", "T", "H", "E")) for line in lines)
    assert sum("vbias" in line.split()[1:3] for line in lines) == 5


def test_settled_run_measures_the_vbias_ripple_over_the_last_chunk():
    control = dll.settle_control(30e-9)
    last = control.index("end")
    assert "meas tran vbias_pp pp v(vbias) from=$&t0 to=$&t1" in control[last:]
