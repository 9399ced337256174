import math
import re
import subprocess

import numpy as np
import pytest

import model_run
from measure import MeasureError, crossings

VDD = 1.8
LEVEL = VDD / 2
# every synthetic edge is a linear ramp this long, sampled finely enough to cross it exactly
RAMP = 1e-9
STEP = 0.1e-9


def square(time, toggles, start_high=False, ramp=RAMP):
    """Logic waveform that toggles at the given mid-supply crossing times."""
    value = np.full(len(time), VDD if start_high else 0.0)
    sign = -1 if start_high else 1
    for moment in sorted(toggles):
        value += sign * VDD * np.clip((time - moment) / ramp + 0.5, 0.0, 1.0)
        sign = -sign
    return value


def test_square_crosses_at_its_toggles():
    time = np.arange(0, 100e-9, STEP)
    wave = square(time, [20e-9, 50e-9, 70e-9])
    assert crossings(time, wave, LEVEL, "rise") == pytest.approx([20e-9, 70e-9], abs=1e-13)
    assert crossings(time, wave, LEVEL, "fall") == pytest.approx([50e-9], abs=1e-13)


# agreement and RMS

def test_agreement_of_known_counts():
    assert model_run.agreement_pct(320, 320) == 0
    assert model_run.agreement_pct(326, 320) == pytest.approx(1.875)
    assert model_run.agreement_pct(320, 326) == pytest.approx(100 * 6 / 326)
    assert model_run.agreement_pct(-314, -320) == pytest.approx(1.875)


@pytest.mark.parametrize("transistor", [0, None])
def test_agreement_without_a_transistor_count_fails(transistor):
    with pytest.raises(MeasureError):
        model_run.agreement_pct(320, transistor)


def test_rms_error_of_known_errors():
    # 8 MHz: a count is 62.5 ns of ITD, so 161 counts read 10.0625 us
    found = model_run.rms_error_us([161, -320, 0], [10e-6, -20e-6, 0.0625e-6], 8e6)
    assert found == pytest.approx(math.sqrt(2 * 0.0625 ** 2 / 3))


def test_rms_error_of_a_swapped_sign_is_large():
    assert model_run.rms_error_us([-320], [20e-6], 8e6) == pytest.approx(40.0)


@pytest.mark.parametrize("counts, itds", [([320], [20e-6, 10e-6]), ([], [])])
def test_rms_error_needs_one_count_an_event(counts, itds):
    with pytest.raises(MeasureError):
        model_run.rms_error_us(counts, itds, 8e6)


# comparators

def comparator_waves(rising_mv, falling_mv, delay_rise, delay_fall, start):
    """The comparator deck's triangle and tone, with outputs at known thresholds and delays."""
    time = np.arange(0, 512e-6, 5e-9)
    triangle = np.interp(time, [0, 10e-6, 12e-6, 262e-6, 512e-6], [1.4, 1.4, 0.91, 0.89, 0.91])
    vref = np.full(len(time), 0.9)
    down = (time > 12e-6) & (time < 262e-6)
    fall = np.interp(falling_mv, (triangle[down] - 0.9)[::-1] * 1e3, time[down][::-1])
    up = time > 262e-6
    rise = np.interp(rising_mv, (triangle[up] - 0.9) * 1e3, time[up])
    cmp_a = square(time, [start, fall, rise], ramp=20e-9)
    tone = 0.9 + 0.5 * np.sin(2 * np.pi * 5e3 * time)
    toggles = []
    for period in range(3):
        base = period * 200e-6
        toggles.append(base + math.asin(rising_mv * 1e-3 / 0.5) / (2 * np.pi * 5e3) + delay_rise)
        toggles.append(base + 100e-6 + math.asin(-falling_mv * 1e-3 / 0.5) / (2 * np.pi * 5e3) + delay_fall)
    cmp_b = square(time, [t for t in toggles if t < 510e-6], ramp=20e-9)
    names = ["in_a", "in_b", "vref", "cmp_a", "cmp_b"]
    return {name: (time, wave) for name, wave in zip(names, [triangle, tone, vref, cmp_a, cmp_b])}


@pytest.mark.parametrize("rising, falling", [(7.0, -5.0), (5.5, -7.5)])
def test_comparator_figures_of_known_thresholds_and_delays(rising, falling):
    data = comparator_waves(rising, falling, 700e-9, 650e-9, 0.5e-6)
    found = model_run.comparator_figures(data, LEVEL)
    assert found["vth_rise_mv"] == pytest.approx(rising, abs=0.01)
    assert found["vth_fall_mv"] == pytest.approx(falling, abs=0.01)
    assert found["offset_mv"] == pytest.approx((rising + falling) / 2, abs=0.01)
    assert found["hysteresis_mv"] == pytest.approx(rising - falling, abs=0.02)
    assert found["comp_delay_rise_ns"] == pytest.approx(700, abs=1)
    assert found["comp_delay_fall_ns"] == pytest.approx(650, abs=1)
    assert found["comp_start_ns"] == pytest.approx(500 - 100.5, abs=0.1)


def test_comparator_without_hysteresis_fails():
    data = comparator_waves(7.0, -5.0, 700e-9, 650e-9, 0.5e-6)
    time, _ = data["cmp_a"]
    # the output stays high through both ramps
    data["cmp_a"] = (time, square(time, [0.5e-6], ramp=20e-9))
    with pytest.raises(MeasureError):
        model_run.comparator_figures(data, LEVEL)


# ring

def ring_toggles(moving, frequency, phase):
    """Falling and rising tap crossings of a ring that runs inside the given intervals.

    The tap falls at each whole cycle of the phase and rises at each half.
    """
    falls, rises = [], []
    for start, stop in moving:
        end = phase + (stop - start) * frequency
        half = math.floor(2 * phase) + 1
        while half / 2 <= end:
            moment = start + (half / 2 - phase) / frequency
            (falls if half % 2 == 0 else rises).append(moment)
            half += 1
        phase = end
    return falls, rises


def clk_of(time, falls, rises, rise_delay, fall_delay):
    return square(time, [t + rise_delay for t in falls] + [t + fall_delay for t in rises], start_high=True)


def test_ring_toggles_of_a_known_run():
    falls, rises = ring_toggles([(0.0, 1e-6), (2e-6, 2.1e-6)], 8e6, 0.25)
    assert rises == pytest.approx([31.25e-9 + k * 125e-9 for k in range(8)] + [2.03125e-6])
    assert falls[:2] == pytest.approx([93.75e-9, 218.75e-9])
    # 8.25 cycles at the close, so the next whole cycle comes 93.75 ns into the second run
    assert falls[-1] == pytest.approx(2.09375e-6)


@pytest.mark.parametrize("frequency, rise_delay, fall_delay", [(6.2e6, 14e-9, 3e-9), (9.9e6, 3e-9, 14e-9)])
def test_ring_figures_of_a_known_ring(frequency, rise_delay, fall_delay):
    time = np.arange(0, 3.9e-6, STEP)
    falls, rises = ring_toggles([(1.6e-6, 3.9e-6)], frequency, 0.1)
    data = {"tap": (time, square(time, sorted(falls + rises))), "clk": (time, clk_of(time, falls, rises, rise_delay,
                                                                                        fall_delay))}
    found = model_run.ring_figures(data, LEVEL)
    assert found["freq_mhz"] == pytest.approx(frequency / 1e6, rel=1e-4)
    assert found["buf_delay_rise_ns"] == pytest.approx(rise_delay * 1e9, abs=0.01)
    assert found["buf_delay_fall_ns"] == pytest.approx(fall_delay * 1e9, abs=0.01)


def test_ring_below_the_free_run_fails():
    time = np.arange(0, 3.9e-6, STEP)
    falls, rises = ring_toggles([(1.6e-6, 3.9e-6)], 5.0e6, 0.1)
    data = {"tap": (time, square(time, sorted(falls + rises))), "clk": (time, clk_of(time, falls, rises, 14e-9, 3e-9))}
    with pytest.raises(MeasureError):
        model_run.ring_figures(data, LEVEL)


# glue and holds

COMPARATOR_LAG = 0.19e-6


def front_end_waves(window, gate, halt, opening, holding, idle, frequency=8e6, resume=10e-9, loss=2e-9,
                    phase=0.3, rise_delay=14e-9, fall_delay=4e-9):
    """The glue deck's windows through a front end of known delays, with a ring that loses loss a hold."""
    time = np.arange(0, 8.8e-6, STEP)
    cmp_a = [t + COMPARATOR_LAG for t in (2.0e-6, 4.6625e-6, 6.4e-6)]
    cmp_b = [t + COMPARATOR_LAG for t in (2.5e-6, 4.2e-6, 6.9e-6)]
    window_d = [t + window for t in sorted(cmp_a + cmp_b)]
    halt_edges = [6.75e-6, 6.9e-6]
    gate_edges = sorted([t + gate for t in window_d] + [t + halt for t in halt_edges])
    opens, closes = gate_edges[0::2], gate_edges[1::2]
    windows = [(window_d[0], closes[0]), (window_d[2], closes[1]), (window_d[4], closes[3])]
    busy = []
    for (open_, _), close in zip(windows, (closes[0], closes[1], closes[3])):
        busy += [open_ + gate + opening, close + holding]
    idle_edges = []
    for (open_, _), close in zip(windows, (closes[0], closes[1], closes[3])):
        idle_edges += [open_, close + holding + idle]
    moving = [(o + resume, c + resume - loss) for o, c in zip(opens, closes)]
    falls, rises = ring_toggles(moving, frequency, phase)
    waves = {
        "cmp_a": square(time, cmp_a),
        "cmp_b": square(time, cmp_b),
        "window_d": square(time, window_d),
        "gate": square(time, gate_edges),
        "halt": square(time, halt_edges),
        "busy": square(time, busy),
        "idle": square(time, idle_edges, start_high=True),
        "clk": clk_of(time, falls, rises, rise_delay, fall_delay),
        "tap": square(time, sorted(falls + rises)),
        # n1 is the first node to move at every reopening
        "n1": square(time, [o + resume for o in opens[1:]]),
    }
    for name in ["n2", "n3", "n4", "n5", "n6"]:
        waves[name] = np.zeros(len(time))
    return {name: (time, wave) for name, wave in waves.items()}


@pytest.mark.parametrize("window, gate", [(0.9e-9, 0.4e-9), (0.3e-9, 1.1e-9)])
def test_glue_figures_of_known_delays(window, gate):
    data = front_end_waves(window, gate, 0.2e-9, 5e-9, 1000e-9, 0.3e-9)
    found = model_run.glue_figures(data, LEVEL)
    assert found["window_delay_ns"] == pytest.approx(window * 1e9, abs=0.01)
    assert found["gate_delay_ns"] == pytest.approx(gate * 1e9, abs=0.01)
    assert found["halt_delay_ns"] == pytest.approx(0.2, abs=0.01)
    assert found["timer_open_ns"] == pytest.approx(5, abs=0.01)
    assert found["timer_hold_ns"] == pytest.approx(1000, abs=0.01)
    assert found["idle_delay_ns"] == pytest.approx(0.3, abs=0.01)


def test_glue_missing_a_window_fails():
    data = front_end_waves(0.9e-9, 0.4e-9, 0.2e-9, 5e-9, 1000e-9, 0.3e-9)
    time, _ = data["cmp_b"]
    data["cmp_b"] = (time, square(time, [2.69e-6, 4.39e-6]))
    with pytest.raises(MeasureError):
        model_run.glue_figures(data, LEVEL)


@pytest.mark.parametrize("frequency, resume, loss", [(6.2e6, 12e-9, 3e-9), (8e6, 8e-9, -5e-9), (9.9e6, 10e-9, 11e-9)])
def test_hold_figures_of_a_known_ring(frequency, resume, loss):
    data = front_end_waves(0.3e-9, 0.4e-9, 0.2e-9, 5e-9, 1000e-9, 0.3e-9, frequency, resume, loss)
    found = model_run.hold_figures(data, LEVEL, frequency)
    assert found["loss_ns"] == pytest.approx(loss * 1e9, abs=0.02)
    assert found["resume_ns"] == pytest.approx(resume * 1e9, abs=0.01)


def test_hold_figures_take_the_frequency_they_are_given():
    data = front_end_waves(0.3e-9, 0.4e-9, 0.2e-9, 5e-9, 1000e-9, 0.3e-9, 8e6, 10e-9, 2e-9)
    # 1 percent high over about 1.4 us of running reads as about 5 ns a hold more loss
    found = model_run.hold_figures(data, LEVEL, 8.08e6)
    assert found["loss_ns"] > 4


def test_hold_figures_without_the_halt_fail():
    data = front_end_waves(0.3e-9, 0.4e-9, 0.2e-9, 5e-9, 1000e-9, 0.3e-9)
    time, gate = data["gate"]
    edges = [t for t in model_run.crossings(time, gate, LEVEL, "rise")] + [
        t for t in model_run.crossings(time, gate, LEVEL, "fall")]
    data["gate"] = (time, square(time, [t for t in edges if not 6.7e-6 < t < 6.95e-6]))
    with pytest.raises(MeasureError):
        model_run.hold_figures(data, LEVEL, 8e6)


@pytest.mark.parametrize("phase", [0.05, 0.3, 0.45])
def test_phase_start_from_the_first_clk_edge(phase):
    resume, loss, rise_delay = 10e-9, 2e-9, 14e-9
    data = front_end_waves(0.3e-9, 0.4e-9, 0.2e-9, 5e-9, 1000e-9, 0.3e-9, 8e6, resume, loss, phase, rise_delay)
    found = model_run.glue_figures(data, LEVEL)
    assert model_run.phase_start(found["first_clk_ns"], 8.0, resume * 1e9, loss * 1e9,
                                 rise_delay * 1e9) == pytest.approx(phase, abs=1e-4)


def test_phase_start_of_a_known_first_edge():
    # 8 MHz: three quarters of a cycle take 93.75 ns after the resumption and before the buffer
    assert model_run.phase_start(12 + 13.5 + 93.75, 8.0, 12, 2.4, 13.5) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        model_run.phase_start(400, 8.0, 12, 2.4, 13.5)


# noise

def pole_spectrum(density, pole, gain=50.0):
    frequency = np.logspace(0, 10, 201)
    response = gain / np.sqrt(1 + (frequency / pole) ** 2)
    return frequency, density * response, np.full(len(frequency), density)


def test_noise_of_a_single_pole():
    frequency, output, referred = pole_spectrum(40e-9, 100e3)
    found = model_run.noise_figures(frequency, output, referred, 5e3)
    bandwidth = 100e3 * (math.pi / 2 - math.atan(0.05)) * (1 + 0.05 ** 2)
    assert found["noise_bandwidth_khz"] == pytest.approx(bandwidth / 1e3, rel=0.01)
    assert found["noise_uv"] == pytest.approx(40e-3 * math.sqrt(bandwidth), rel=0.01)
    assert found["noise_density_nv"] == pytest.approx(40, rel=1e-6)


@pytest.mark.parametrize("garble", ["negative", "nan", "order", "short"])
def test_garbled_noise_spectrum_fails(garble):
    frequency, output, referred = pole_spectrum(40e-9, 100e3)
    if garble == "negative":
        referred[10] = -1e-9
    elif garble == "nan":
        output[20] = np.nan
    elif garble == "order":
        frequency = frequency[::-1]
    else:
        frequency, output, referred = frequency[100:], output[100:], referred[100:]
    with pytest.raises(MeasureError):
        model_run.noise_figures(frequency, output, referred, 5e3)


def write_noise_run(folder, check_line):
    folder.mkdir()
    frequency, output, referred = pole_spectrum(40e-9, 100e3)
    rows = [f"{f:.6e} {o:.6e} {f:.6e} {r:.6e}" for f, o, r in zip(frequency, output, referred)]
    (folder / "noise.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(check_line)


@pytest.mark.parametrize("temperature, expected", [(27, 12.87), (-20, 11.82), (85, 14.06)])
def test_source_noise_of_known_temperatures(temperature, expected):
    assert model_run.source_noise_nv(temperature) == pytest.approx(expected, abs=0.01)


def test_read_noise_of_a_run(tmp_path):
    write_noise_run(tmp_path / "noise", "check_nv = 12.87\n")
    assert model_run.read_noise(tmp_path / "noise", 27)["noise_density_nv"] == pytest.approx(40, rel=1e-4)


@pytest.mark.parametrize("check_line, temperature", [("", 27), ("check_nv = 25.7\n", 27), ("check_nv = nan\n", 27),
                                                     ("check_nv = 6.4\n", 27), ("check_nv = 12.87\n", 85)])
def test_noise_run_without_a_sound_solver_check_fails(tmp_path, check_line, temperature):
    write_noise_run(tmp_path / "noise", check_line)
    with pytest.raises(MeasureError):
        model_run.read_noise(tmp_path / "noise", temperature)


def test_missing_block_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        model_run.parameter_figures(tmp_path, 27)


# model runs

def test_event_lines_parse():
    text = "event 0 itd_ns = 20000.000 count = 320 overflow = 0\nevent 1 itd_ns = -20000.000 count = -320 overflow = 0\nevents = 2\n"
    assert model_run.parse_events(text, 0, 2) == [320, -320]


@pytest.mark.parametrize("text, code", [
    ("event 0 itd_ns = 20000.000 count = 320 overflow = 0\nevents = 1\n", 1),
    ("event 0 itd_ns = 20000.000 count = 3x0 overflow = 0\nevents = 1\n", 0),
    ("event 0 itd_ns = 20000.000 count = 320 overflow = 0\n", 0),
    ("event 0 itd_ns = 20000.000 count = 2047 overflow = 1\nevents = 1\n", 0),
    ("event 1 itd_ns = 20000.000 count = 320 overflow = 0\nevents = 1\n", 0),
    ("", 0),
])
def test_bad_model_output_fails(text, code):
    with pytest.raises(MeasureError):
        model_run.parse_events(text, code, 1)


def test_parameter_text_names_every_parameter():
    text = model_run.parameter_text({"RING_FREQ_MHZ": 8.0055, "RING_LOSS_NS": -5.45})
    assert text == "`define MODEL_PARAMETERS .RING_FREQ_MHZ(8.0055), .RING_LOSS_NS(-5.45)\n"


def test_model_counts_the_main_function(tmp_path):
    program = model_run.compile_model(tmp_path)
    counts = model_run.run_model(tmp_path, program, [20e-6, -20e-6], 5e3)
    assert counts[0] == pytest.approx(320, abs=3)
    assert counts[1] == pytest.approx(-320, abs=3)


def test_model_run_without_its_program_fails(tmp_path):
    with pytest.raises((MeasureError, OSError, subprocess.SubprocessError)):
        model_run.run_model(tmp_path, tmp_path / "missing.vvp", [20e-6], 5e3)


def test_failing_deck_fails(tmp_path):
    deck = "broken deck\nr1 a 0 1k\n.tran 1n 10n\n.control\nrun\nlet x = v(nowhere)\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        model_run.run_all({tmp_path / "broken": deck}, 1, 1)


def test_model_parameters_are_the_models_own():
    source = (model_run.ROOT / "model" / "itd_frontend_model.sv").read_text()
    top = source[source.index("module itd_frontend_model"):source.index("endmodule")]
    declared = set(re.findall(r"parameter real (\w+) =", top))
    figures = {name: 1.0 for name in ["offset_mv", "hysteresis_mv", "comp_delay_rise_ns", "comp_delay_fall_ns",
                                      "comp_start_ns", "window_delay_ns", "gate_delay_ns", "halt_delay_ns",
                                      "timer_open_ns", "timer_hold_ns", "idle_delay_ns", "freq_mhz", "resume_ns",
                                      "loss_ns", "phase_start", "buf_delay_rise_ns", "buf_delay_fall_ns"]}
    assert set(model_run.model_parameters(figures)) == declared


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.delenv(name, raising=False)
    assert model_run.main() == 1


@pytest.mark.parametrize("log", ["", "vdd_v = garbled\n", "vdd = 1.8\n"])
def test_run_without_its_supply_line_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasureError):
        model_run.vdd_of(tmp_path)


@pytest.mark.parametrize("argv", [["--comparators"], ["--comparator", "extra"], ["comparator"]])
def test_unknown_arguments_fail(argv, capsys):
    assert model_run.main(argv) == 1
    assert "unknown arguments" in capsys.readouterr().err


def test_comparator_bench_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_run.main(["--comparator"]) == 1
