import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pirwave import rxorder
from pirwave.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LATCHES = "t:$dlatch t:$adlatch t:$dlatchsr t:$sr"


def rtl_sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    assert found, "no RTL under rtl/"
    return found


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def yosys_read(files, top, folder):
    """Runs the Yosys read of TOP; returns (ok, log text). No error, latch or loop may remain."""
    log = Path(folder) / f"{top}.log"
    script = (f"read_slang {' '.join(str(f) for f in files)}; hierarchy -check -top {top}; proc; "
              f"opt_clean; check -assert; select -assert-none {LATCHES}")
    done = subprocess.run([tool("yosys"), "-q", "-l", str(log), "-p", script],
                          capture_output=True, text=True, timeout=300)
    text = log.read_text() if log.exists() else ""
    return done.returncode == 0 and "ERROR" not in text, text + done.stdout + done.stderr


@pytest.mark.parametrize("top", ["d2d_tx", "d2d_rx"])
def test_yosys_reads_each_top_without_error_or_latch(top, tmp_path):
    ok, text = yosys_read(rtl_sources(), top, tmp_path)
    assert ok, text[-2000:]


def test_latch_is_caught(tmp_path):
    ok, _ = yosys_read([CASES / "rtl_latch.sv"], "rtl_latch", tmp_path)
    assert not ok


def test_missing_file_fails(tmp_path):
    ok, _ = yosys_read([tmp_path / "nothing.sv"], "d2d_rx", tmp_path)
    assert not ok


def test_icarus_compiles_both_tops(tmp_path):
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "rtl.vvp"), *map(str, rtl_sources())],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert "error" not in done.stderr.lower()


def run_functions(tmp_path):
    image = tmp_path / "functions.vvp"
    sources = [ROOT / "rtl" / "d2d_pkg.sv", CASES / "rtl_functions_tb.sv"]
    built = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stderr
    done = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    lines = [line.split() for line in done.stdout.splitlines() if line.strip()]
    assert lines, "the function bench printed nothing"
    return lines


def bits_of(value, width):
    return [(value >> k) & 1 for k in range(width)]


def test_prbs7_words_match_pirwave(tmp_path):
    lines = run_functions(tmp_path)
    words = [int(parts[1], 16) for parts in lines if parts[0] == "prbs"]
    assert len(words) == 4
    expected = prbs7(64)
    got = np.array(sum((bits_of(w, 16) for w in words), []))
    assert np.array_equal(got, expected)
    advance = [int(parts[1], 16) for parts in lines if parts[0] == "advance"]
    # eight steps from all ones leave the last seven output bits, newest in bit 0
    assert advance == [sum(int(expected[7 - i]) << i for i in range(7))]


def test_serial_order_matches_rxorder(tmp_path):
    lines = run_functions(tmp_path)
    words = [0b0110_1001, 0b0011_1100, 0b1010_0110]
    captured = [bits_of(w, 8) for w in words]
    found = [parts for parts in lines if parts[0] == "order"]
    assert len(found) == 4
    for parts in found:
        phase = int(parts[1])
        got = bits_of(int(parts[2], 16), 8) + bits_of(int(parts[3], 16), 8)
        # the first group gives serial bits 0 to 3, which the RTL took one capture earlier
        assert got == rxorder.serial(captured, phase)[4:20]


def test_training_that_never_locks_gives_the_wait_as_its_time(tmp_path):
    """A DLL that never locks (null lock time in the tables) must still give train() figures."""
    tool("iverilog")
    from tb import runner
    from tb.measure import TRAIN_WAIT_US, WAKE_WAIT_US

    tables = json.loads((CASES / "model_tables_tt.json").read_text())
    tables["dll_lock_ns"] = None
    tables["dll_settle_ns"] = None
    tables["dll_phase_ps"] = None
    path = tmp_path / "never_lock.json"
    path.write_text(json.dumps(tables))
    result = runner.train(path, tmp_path / "run")
    assert result["train_us"] == TRAIN_WAIT_US
    assert result["wake_us"] == WAKE_WAIT_US
    assert (result["trained"], result["woken"], result["passed"]) == (0, 0, False)
    assert result["status"] == 4
    assert result["phase"] == [1] * 16 and result["trim"] == [16] * 16
