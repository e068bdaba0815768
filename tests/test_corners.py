import pytest

from pirwave import spice

LOCKED = {
    "tt": ("mos_tt", "res_typ", 1.20, 25),
    "slow": ("mos_ss", "res_wcs", 1.14, 125),
    "fast": ("mos_ff", "res_bcs", 1.26, -40),
}

CROSSED = {
    "slow_cold": ("mos_ss", "res_wcs", 1.14, -40),
    "fast_hot_low": ("mos_ff", "res_bcs", 1.14, 125),
    "slow_bcs": ("mos_ss", "res_bcs", 1.14, 125),
    "fast_wcs": ("mos_ff", "res_wcs", 1.26, -40),
}


@pytest.fixture
def hand_run(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    def header(corner):
        monkeypatch.setenv("PIRWAVE_CORNER", corner)
        return spice.header(tmp_path).read_text().splitlines()
    return header


@pytest.mark.parametrize("corner", sorted({**LOCKED, **CROSSED}))
def test_header_carries_the_corner(hand_run, corner):
    mos, res, supply, temperature = {**LOCKED, **CROSSED}[corner]
    lines = hand_run(corner)
    assert lines[0] == f"* {corner}"
    assert any(line.endswith(f"cornerMOSlv.lib {mos}") for line in lines)
    assert any(line.endswith(f"cornerRES.lib {res}") for line in lines)
    assert any(line.endswith(f"cornerCAP.lib {res.replace('res', 'cap')}") for line in lines)
    assert f".temp {temperature}" in lines
    assert f".param vdd={supply}" in lines
    assert spice.vdd() == supply
    assert spice.temp() == temperature


def test_locked_corners_are_unchanged():
    for name, (mos, res, supply, temperature) in LOCKED.items():
        corner = spice.CORNERS[name]
        assert (corner["mos"], corner["res"], corner["vdd"], corner["temp"]) == (mos, res, supply, temperature)


def test_crossings_differ_from_the_locked_corners():
    # each crossing breaks exactly one pairing of the locked slow and fast corners
    slow, fast = spice.CORNERS["slow"], spice.CORNERS["fast"]
    assert spice.CORNERS["slow_cold"]["temp"] == fast["temp"] and spice.CORNERS["slow_cold"]["mos"] == slow["mos"]
    assert spice.CORNERS["fast_hot_low"]["vdd"] == slow["vdd"] and spice.CORNERS["fast_hot_low"]["mos"] == fast["mos"]
    assert spice.CORNERS["slow_bcs"]["cap"] == fast["cap"] and spice.CORNERS["slow_bcs"]["mos"] == slow["mos"]
    assert spice.CORNERS["fast_wcs"]["cap"] == slow["cap"] and spice.CORNERS["fast_wcs"]["mos"] == fast["mos"]


def test_unknown_corner_fails(hand_run):
    with pytest.raises(spice.SpiceError):
        hand_run("slow_hot_typo")
