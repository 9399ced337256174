import pytest

import bench_cpu
from bench_cpu import CpuError


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_sums_runs_of_each_bench(tmp_path):
    write(tmp_path / "spec/gated/typical/run.log", "No. of Data Rows : 5\nTotal analysis time (seconds) = 120.5\n")
    write(tmp_path / "spec/gated/slow_cold/run.log", "Total analysis time (seconds) = 59.5\n")
    write(tmp_path / "spec/trim/typical/search_0.log", "Total analysis time (seconds) = 30\n"
                                                       "Total analysis time (seconds) = 6\n")
    write(tmp_path / "spec/cases/typical/command.log", "failures = 0\n")
    found = bench_cpu.by_bench(tmp_path / "spec")
    assert found["gated"] == (2, pytest.approx(180.0))
    assert found["trim"] == (2, pytest.approx(36.0))
    assert found["cases"] == (0, 0)
    lines = bench_cpu.report(found)
    assert lines[0].startswith("gated") and "3.0 minutes" in lines[0] and "83.3 %" in lines[0]
    assert "0.6 minutes" in lines[1] and "16.7 %" in lines[1]
    assert "no ngspice run" in lines[2]
    assert "3.6 minutes" in lines[-1]


def test_garbled_time_fails(tmp_path):
    write(tmp_path / "spec/gated/typical/run.log", "Total analysis time (seconds) = 1.2.3\n")
    with pytest.raises(CpuError, match="unreadable"):
        bench_cpu.by_bench(tmp_path / "spec")


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(CpuError, match="no bench folders"):
        bench_cpu.by_bench(tmp_path / "spec")
