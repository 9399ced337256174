import pytest

import corners


def write_run(root, bench, corner, text, log="run.log"):
    run = root / "spec" / bench / corner
    run.mkdir(parents=True, exist_ok=True)
    (run / log).write_text(text)


def test_collect_reads_run_and_post_logs_of_each_corner(tmp_path):
    benches = {"idle": [("margin_ns", "ns"), ("stray_edges", "")]}
    write_run(tmp_path, "idle", "typical", "vdd_v = 1.8\n")
    write_run(tmp_path, "idle", "typical", "margin_ns = 768.5\nstray_edges = 0\n", "post.log")
    write_run(tmp_path, "idle", "slow_cold", "margin_ns = 660.8\n", "post.log")
    found = corners.collect(tmp_path, benches, ["typical", "slow_cold", "fast_hot"])
    assert found["idle"]["typical"]["margin_ns"] == pytest.approx(768.5)
    assert found["idle"]["slow_cold"]["margin_ns"] == pytest.approx(660.8)
    assert found["idle"]["fast_hot"] == {}
    text = corners.table(found, benches, ["typical", "slow_cold", "fast_hot"])
    rows = text.split("   * - ")
    margin = next(row for row in rows if row.startswith("margin_ns"))
    assert margin.split("\n     - ")[1:] == ["768.5", "660.8", "failed\n"]
    stray = next(row for row in rows if row.startswith("stray_edges"))
    assert "failed" in stray and "0" in stray


def test_garbled_log_is_a_failed_cell(tmp_path):
    benches = {"comp_dc": [("hysteresis_mv", "mV")]}
    write_run(tmp_path, "comp_dc", "typical", "hysteresis_mv = x14\n")
    found = corners.collect(tmp_path, benches, ["typical"])
    assert "failed" in corners.table(found, benches, ["typical"])
