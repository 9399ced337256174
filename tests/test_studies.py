import numpy as np
import pytest

import convergence
import main_hold
import main_run
from measure import MeasureError
from test_benches import write_columns
from test_measure import square


def gated_clock(freq, extra_gate=None):
    """Clock running in the ten gates of the gated bench; one gate may run 125 ns longer."""
    time, clock = square(freq, 58e-6, step=1e-9)
    gated = np.zeros_like(clock)
    for gate in range(10):
        start = 8e-6 + 5e-6 * gate
        length = 4e-6 + (125e-9 if gate == extra_gate else 0.0)
        inside = (time >= start) & (time < start + length)
        gated[inside] = clock[inside]
    return time, gated


def test_gate_edges_counts_each_gate():
    time, clock = gated_clock(8e6)
    assert convergence.gate_edges(time, clock, 0.9) == [32] * 10
    time, clock = gated_clock(8e6, extra_gate=3)
    assert convergence.gate_edges(time, clock, 0.9) == [32, 32, 32, 33, 32, 32, 32, 32, 32, 32]


def test_period_range_finds_both_ends_in_either_order():
    for periods in ([140e-9, 145e-9], [145e-9, 140e-9]):
        edges = np.cumsum(periods * 10) + 1e-6
        time = np.sort(np.concatenate([edges - 1e-9, edges + 1e-9]))
        value = np.tile([0.0, 1.8], len(edges))
        shortest, longest = convergence.period_range(time, value, 0.9, 0.0, 10e-6)
        assert shortest == pytest.approx(140e-9, abs=1e-12)
        assert longest == pytest.approx(145e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        convergence.period_range(time, value, 0.9, 9e-6, 10e-6)


def test_newton_per_point():
    text = "Transient iterations = 3600\nTransient timepoints = 1000\n"
    assert convergence.newton_per_point(text) == pytest.approx(3.6)
    with pytest.raises(MeasureError):
        convergence.newton_per_point("Transient iterations = 3600\n")


def test_variant_sets_options_step_and_counts():
    deck = "title\n.option seed=1 reltol=5e-5 trtol=1\nx1 a b c\n.tran 10n 58u\n.control\nrun\n.endc\n.end"
    lines = convergence.variant(deck, ".option reltol=1e-4", ".tran 1n 58u 0 50n").splitlines()
    assert ".option seed=1" in lines
    assert ".tran 10n 58u" not in lines
    assert lines.index(".option reltol=1e-4") < lines.index(".tran 1n 58u 0 50n")
    assert lines.index("rusage all") == lines.index(".endc") - 1
    # the header's solver choice goes too, so each setting names its own
    lines = convergence.variant(deck.replace("seed=1 ", "seed=1 klu "), "", ".tran 1n 58u 0 50n").splitlines()
    assert ".option seed=1" in lines
    with pytest.raises(MeasureError):
        convergence.variant(deck.replace(".tran 10n 58u", ".tran 10n 58u\n.tran 1n 5u"), "", ".tran 1n 5u")
    with pytest.raises(MeasureError):
        convergence.variant(deck.replace(".endc", ""), "", ".tran 1n 5u")


def triangle(time, period, vdd):
    phase = (time / period) % 1.0
    return vdd * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)


def schmitt_of(tap, high, low, vdd):
    """Inverting Schmitt output: falls when tap rises past high, rises when tap falls past low."""
    out = np.empty_like(tap)
    state = vdd
    for index, volts in enumerate(tap):
        if state > 0 and volts > high:
            state = 0.0
        elif state == 0 and volts < low:
            state = vdd
        out[index] = state
    return out


def probed_run(folder, close):
    """A-leads probe of two windows after the first strobe; the ring runs only inside them."""
    run = folder / "a_leads"
    run.mkdir(parents=True)
    (run / "run.log").write_text("vdd_v = 1.8\n")
    time = np.arange(0, 110e-6, 1e-9)
    windows = [(20e-6, close), (100e-6, 105e-6)]
    gate = np.zeros_like(time)
    running = np.zeros_like(time)
    for start, stop in windows:
        gate[(time >= start) & (time < stop)] = 1.8
    # ring time advances only while the gate is high
    running = np.cumsum(gate > 0) * 1e-9
    tap = triangle(running, 125e-9, 1.8)
    clk = 1.8 - schmitt_of(tap, 1.2, 0.5, 1.8)
    write_columns(run / "probe.txt", time, [tap, gate, clk])
    return folder


def test_hold_of_measures_time_past_each_crossing(tmp_path):
    # 5050 ns of ring time: the tap crossed 0.9 V rising 31.25 ns into the last cycle and
    # falling 93.75 ns into the one before, so the window closed 18.75 and 81.25 ns after them
    hold = main_hold.hold_of(probed_run(tmp_path / "one", 25e-6 + 50e-9))
    assert hold["past_ns"]["rise"] == pytest.approx(18.75, abs=1.5)
    assert hold["past_ns"]["fall"] == pytest.approx(81.25, abs=1.5)
    assert hold["hold_edges"] == 0
    assert main_hold.steered_itd(20e-6, hold, "rise") == pytest.approx(20e-6 - 16.75e-9, abs=2e-9)
    assert main_hold.steered_itd(20e-6, hold, "fall") == pytest.approx(20e-6 - 79.25e-9, abs=2e-9)


def test_hold_of_needs_two_windows(tmp_path):
    folder = probed_run(tmp_path, 25e-6)
    path = folder / "a_leads" / "probe.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:60000]) + "\n")
    with pytest.raises(MeasureError):
        main_hold.hold_of(folder)


def test_deck_adds_probes_only_when_asked(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("title\n.param itd=20u\n.control\nsave v(a)\nrun\nwrdata a.txt v(a)\n.endc\n.end\n")
    plain = main_run.deck(template, "h", "n", "k", {})
    assert "probe.txt" not in plain
    probed = main_run.deck(template, "h", "n", "k", {}, ("v(x.tap)", "v(clk)")).splitlines()
    assert probed.index("save v(x.tap) v(clk)") == probed.index("run") - 1
    assert probed.index("wrdata probe.txt v(x.tap) v(clk)") == probed.index(".endc") - 1
    template.write_text("title\n.control\nsave v(a)\n.endc\n")
    with pytest.raises(MeasureError):
        main_run.deck(template, "h", "n", "k", {}, ("v(clk)",))
