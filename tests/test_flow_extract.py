import os
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from flow.spef import SpefError, Reader, check_file, splits

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
ROUTE = CASES / "flow_split_route.def"
LOADS = ["below:A", "under:A", "beside:A1"]


def platform():
    return Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"


def openroad(script, env=None):
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                          capture_output=True, text=True, env=env, timeout=120)


@pytest.fixture
def database(tmp_path):
    """The typed route as a routed database, as the flow leaves 6_final.odb."""
    written = tmp_path / "split_route.odb"
    script = tmp_path / "load.tcl"
    script.write_text("\n".join([
        f"read_lef {platform() / 'lef' / 'sg13g2_tech.lef'}",
        f"read_lef {platform() / 'lef' / 'sg13g2_stdcell.lef'}",
        f"read_def {ROUTE}",
        f"write_db {written}",
    ]) + "\n")
    assert openroad(script).returncode == 0
    return written


def extract(database, folder):
    written = folder / "second.spef"
    env = dict(os.environ, PIRWAVE_ODB=str(database), PIRWAVE_SPEF_OUT=str(written),
               PIRWAVE_RCX_RULES=str(platform() / "rcx_patterns.rules"))
    return openroad(ROOT / "flow" / "extract.tcl", env), written


def stock_extraction(database, folder):
    """One extraction, as the flow's final report runs it."""
    written = folder / "stock.spef"
    script = folder / "stock.tcl"
    script.write_text("\n".join([
        f"read_db {database}",
        "define_process_corner -ext_model_index 0 X",
        f"extract_parasitics -ext_model_file {platform() / 'rcx_patterns.rules'}",
        f"write_spef {written}",
    ]) + "\n")
    assert openroad(script).returncode == 0
    return written


def network(path):
    """Pins, resistor values and the total capacitance of the one net in a SPEF."""
    with open(path) as text:
        [net] = list(Reader().lines(text))
    return sorted(net.pins), Counter(ohms for _, _, ohms in net.resistors), net.total_pf


def test_stock_extraction_splits_the_typed_route(database, tmp_path):
    found, count = splits(open(stock_extraction(database, tmp_path)))
    assert count == 1
    assert [(split.net, split.pieces, split.source) for split in found] == [("split", 2, "driver:X")]
    assert sorted(found[0].cut) == sorted(LOADS)


def test_second_ordering_joins_the_route_and_keeps_its_values(database, tmp_path):
    done, written = extract(database, tmp_path)
    assert done.returncode == 0, done.stdout
    assert check_file(written) == 1
    pins, resistors, total = network(written)
    assert pins == sorted(LOADS + ["driver:X"])
    stock_pins, stock_resistors, stock_total = network(stock_extraction(database, tmp_path))
    assert (pins, resistors, total) == (stock_pins, stock_resistors, stock_total)


def test_extraction_without_its_inputs_fails(tmp_path):
    done, written = extract(tmp_path / "missing.odb", tmp_path)
    assert done.returncode != 0
    assert not written.exists()
    env = dict(os.environ)
    for name in ("PIRWAVE_ODB", "PIRWAVE_SPEF_OUT", "PIRWAVE_RCX_RULES"):
        env.pop(name, None)
    done = openroad(ROOT / "flow" / "extract.tcl", env)
    assert done.returncode != 0
    assert "pirwave_failed missing" in done.stdout
    with pytest.raises(SpefError):
        check_file(written)
