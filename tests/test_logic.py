import pytest

import logic_reset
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
