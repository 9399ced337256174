import pytest

import logic_reset
import logic_run
from measure import MeasureError


def bench_text(unknown=(), total=None, states=logic_reset.STATES):
    lines = [f"state {state}: count 000000000000 overflow 0 halt 0" for state in range(states)]
    lines += [f"UNKNOWN {name}" for name in unknown]
    lines.append(f"unknown_outputs = {len(unknown) if total is None else total}")
    return "\n".join(lines) + "\n"


def test_parse_known_output():
    assert logic_reset.parse(bench_text()) == 0
    assert logic_reset.parse(bench_text(["count[3]", "halt"])) == 2


@pytest.mark.parametrize("text", [
    "",
    bench_text(total=1),
    bench_text(["halt"], total=0),
    bench_text(["halt", "halt"]),
    bench_text(states=32),
    bench_text().replace("unknown_outputs = 0\n", ""),
    bench_text() + "unknown_outputs = 0\n",
    bench_text().replace("unknown_outputs = 0", "unknown_outputs = none"),
])
def test_parse_rejects_garbled_output(text):
    with pytest.raises(MeasureError):
        logic_reset.parse(text)


def test_counter_resets_every_output(tmp_path):
    assert logic_reset.run(tmp_path) == 0


UNRESET_OVERFLOW = """`timescale 1ns/1ps
module itd_counter (
    input logic clk, rst_n, strobe, cmp_a, cmp_b, window_d, idle,
    output logic [11:0] count, output logic overflow, output logic halt);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count <= '0;
        else count <= count + 12'd1;
    always_ff @(posedge strobe) overflow <= idle;
    assign halt = 1'b0;
endmodule
"""


def test_output_left_unreset_is_counted(tmp_path):
    counter = tmp_path / "itd_counter.sv"
    counter.write_text(UNRESET_OVERFLOW)
    assert logic_reset.run(tmp_path, counter) == 1


def test_compile_error_fails(tmp_path, monkeypatch):
    counter = tmp_path / "itd_counter.sv"
    counter.write_text("module itd_counter (input logic clk;\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_reset.main(["--counter", str(counter)]) != 0


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_reset.main([]) != 0


def run_text(results=(("first", True), ("second", True)), declared=None, total=None):
    lines = [f"cases = {len(results) if declared is None else declared}"]
    lines += [f"{'PASS' if ok else 'FAIL'} {name}: expected 320.2 got {320 if ok else -320}"
              for name, ok in results]
    failed = sum(not ok for _, ok in results)
    lines.append(f"failures = {failed if total is None else total}")
    return "\n".join(lines) + "\n"


def test_bench_parse_known_output():
    assert logic_run.parse(run_text()) == 0
    assert logic_run.parse(run_text([("first", True), ("second", False)])) == 1
    assert logic_run.parse(run_text([("first", False), ("second", False)])) == 2


@pytest.mark.parametrize("text", [
    "",
    run_text().replace("failures = 0\n", ""),
    run_text().replace("cases = 2\n", ""),
    run_text([("first", True), ("second", False)], total=0),
    run_text([("first", True), ("second", False)], total=2),
    run_text(declared=3),
    run_text(declared=1),
    run_text([("first", True), ("first", True)]),
    run_text().replace("PASS second: expected 320.2 got 320", "PASS second"),
    run_text().replace("PASS second", "pass second"),
    run_text().replace("failures = 0", "failures = none"),
    run_text() + "failures = 0\n",
    run_text().replace("cases = 2\n", "cases = 2\nsegmentation fault\n"),
])
def test_bench_parse_rejects_garbled_output(text):
    with pytest.raises(MeasureError):
        logic_run.parse(text)


def fake_bench(tmp_path, body):
    bench = tmp_path / "logic_bench.sv"
    bench.write_text("module logic_bench;\n    initial begin\n" + body + "    end\nendmodule\n")
    model = tmp_path / "itd_frontend_model.sv"
    model.write_text("module itd_frontend_model;\nendmodule\n")
    return bench, model


def display(*lines):
    return "".join(f'        $display("{line}");\n' for line in lines)


def test_bench_run_counts_failures(tmp_path):
    bench, model = fake_bench(tmp_path, display(
        "cases = 2", "PASS first: expected 1 got 1", "FAIL second: expected 2 got 3", "failures = 1"))
    assert logic_run.run(tmp_path, model=model, bench=bench) == 1


def test_bench_stopped_by_fatal_fails(tmp_path):
    bench, model = fake_bench(tmp_path, display("cases = 1") + '        $fatal(1, "stopped");\n')
    with pytest.raises(MeasureError):
        logic_run.run(tmp_path, model=model, bench=bench)


def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    bench, model = fake_bench(tmp_path, display(
        "cases = 1", "PASS first: expected 1 got 1", "failures = 0"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_run.main(["--model", str(model), "--bench", str(bench)]) == 0
    assert capsys.readouterr().out.splitlines() == ["unknown_outputs = 0", "failures = 0"]


def test_main_without_model_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_run.main(["--model", str(tmp_path / "missing.sv")]) != 0
    assert capsys.readouterr().out.splitlines() == ["unknown_outputs = 0"]


def test_main_compile_error_fails(tmp_path, monkeypatch):
    bench, model = fake_bench(tmp_path, "        $display(\"cases = 1\")\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_run.main(["--model", str(model), "--bench", str(bench)]) != 0


def test_main_without_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_run.main([]) != 0
