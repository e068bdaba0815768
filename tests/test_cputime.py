import pytest

from pirwave.cputime import CpuTimeError, collect, report, run_cpu


def write(folder, relative, text):
    path = folder / relative / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_last_cpu_line_is_taken():
    assert run_cpu("x = 1\ncpu_s = 12.5\ncpu_s_full = 3\n") == 12.5
    assert run_cpu("cpu_s = 2\ncpu_s = 40\n") == 40.0


def test_missing_or_garbled_cpu_line_fails():
    with pytest.raises(CpuTimeError):
        run_cpu("eye_width_ps = 550\n")
    with pytest.raises(CpuTimeError):
        run_cpu("cpu_s = fast\n")
    with pytest.raises(CpuTimeError):
        run_cpu("cpu_s = -4\n")


def test_collect_sums_every_run_and_lists_missing(tmp_path):
    write(tmp_path, "spec/lane/tt", "bit_errors = 0\ncpu_s = 1800\n")
    write(tmp_path, "spec/skew/slow/2", "skew_out_ps = 9\ncpu_s = 85\n")
    write(tmp_path, "spec/dll/slow/1", "phase_error_deg = 3\n")
    rows = collect(tmp_path)
    assert ("lane", "tt", 1800.0) in rows
    assert ("skew", "slow/2", 85.0) in rows
    assert ("dll", "slow/1", None) in rows
    lines, total, missing = report(rows)
    assert total == 1885.0
    assert missing == ["dll slow/1"]
    assert lines[-1] == "no cpu_s printed: dll slow/1"


def test_empty_or_absent_folder_fails(tmp_path):
    with pytest.raises(CpuTimeError):
        collect(tmp_path)
    with pytest.raises(CpuTimeError):
        collect(tmp_path / "absent")
