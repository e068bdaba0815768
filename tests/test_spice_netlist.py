"""The drawn pair's bench: signoff's netlist plus the schematics of the blocks its configuration leaves out."""

import pytest

from pirwave import spice

EXTRACTED = """* rep_pair, extracted
.subckt rep_pair tin cin tout cout vdd vss
X0 tout tin vss vss sg13_lv_nmos w=7u l=0.13u
.ends rep_pair
"""


@pytest.fixture
def signoff_netlist(tmp_path, monkeypatch):
    given = tmp_path / "given.spice"
    given.write_text(EXTRACTED)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    folder = tmp_path / "run"
    folder.mkdir()
    return given, folder


def test_no_schematic_cells_is_signoffs_own_file(signoff_netlist):
    given, folder = signoff_netlist
    assert spice.netlist(folder) == given


def test_schematic_cells_follow_the_extracted_pair(signoff_netlist):
    _, folder = signoff_netlist
    text = spice.netlist(folder, ["tx_driver", "bump_esd"]).read_text()
    assert text.startswith(EXTRACTED)
    assert text.count(".subckt tx_driver") == 1 and text.count(".subckt bump_esd") == 1
    assert ".subckt rep_pair" in text and text.count(".subckt rep_pair") == 1
    assert text.index(".subckt tx_driver") < text.index(".subckt bump_esd")


def test_a_cell_given_twice_fails(signoff_netlist):
    _, folder = signoff_netlist
    with pytest.raises(spice.SpiceError, match="rep_pair"):
        spice.netlist(folder, ["rep_pair"])


def test_a_missing_schematic_fails(signoff_netlist):
    _, folder = signoff_netlist
    with pytest.raises(spice.SpiceError, match="nocell"):
        spice.netlist(folder, ["nocell"])


def test_extracted_cells_are_named_from_signoffs_heading():
    text = EXTRACTED + "* tx_driver: tapered driver\n.subckt tx_driver in out vdd vss\n.ends tx_driver\n"
    assert spice.extracted_cells(text) == ["rep_pair"]
    assert spice.extracted_cells(".subckt rep_pair a b\n.ends\n") == []
