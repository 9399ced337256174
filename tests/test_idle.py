import numpy as np
import pytest

import post_idle
from measure import MeasureError

STEP = 0.5e-9
WINDOWS = post_idle.WINDOWS


def pulse_train(time, starts, stops):
    value = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        value[(time >= start) & (time < stop)] = 1.8
    return value


def idle_folder(tmp_path, lasts, idle_delay=60e-9, stray=None, idle_misses=None, firsts=None,
                falling_first=None, window_lead=3e-9, window_missing=None):
    """Ten gate pulses, each window_lead after a window_d rise.

    Inside each pulse clk rises firsts[k] after the opening and every 125 ns after that. A last
    pulse ends lasts[k] after the close. In window falling_first clk is already high at the
    opening and falls firsts[k] after it, so its first rise comes 62.5 ns later.
    """
    firsts = firsts or [20e-9] * WINDOWS
    time = np.arange(0, 2.5e-6 * (WINDOWS + 1), STEP)
    opens = np.array([2e-6 + 2.5e-6 * k for k in range(WINDOWS)])
    closes = opens + 1e-6
    gate = pulse_train(time, opens, closes)
    window = pulse_train(time, opens - window_lead, closes - window_lead)
    if window_missing is not None:
        window[(time > closes[window_missing - 1]) & (time < closes[window_missing])] = 0.0
    clk = np.zeros_like(time)
    for index, (start, close, last, first) in enumerate(zip(opens, closes, lasts, firsts)):
        if index == falling_first:
            clk[(time >= start - 30e-9) & (time < start + first)] = 1.8
            first += 62.5e-9
        for rise in np.arange(start + first, close - 100e-9, 125e-9):
            clk[(time >= rise) & (time < rise + 62.5e-9)] = 1.8
        clk[(time >= close - 20e-9) & (time < close + last)] = 1.8
    if stray is not None:
        moment = closes[stray] + idle_delay + 100e-9
        clk[(time >= moment) & (time < moment + 10e-9)] = 1.8
    idle = pulse_train(time, closes + idle_delay, list(opens[1:]) + [time[-1] + 1])
    if idle_misses is not None:
        idle[(time > closes[idle_misses]) & (time < opens[idle_misses + 1])] = 0.0
    with open(tmp_path / "idle.txt", "w") as handle:
        for index, moment in enumerate(time):
            handle.write(f"{moment:.12e} {gate[index]} {moment:.12e} {clk[index]} {moment:.12e} {idle[index]} "
                         f"{moment:.12e} {window[index]}\n")
    (tmp_path / "run.log").write_text("vdd_v = 1.8\n")
    return tmp_path


@pytest.mark.parametrize("lasts", [[3e-9 * k for k in range(WINDOWS)], [3e-9 * (WINDOWS - 1 - k) for k in range(WINDOWS)]])
def test_idle_margin_is_the_worst_window_in_either_order(tmp_path, lasts):
    found = post_idle.figures(idle_folder(tmp_path, lasts))
    assert found["last_clk_ns"] == pytest.approx(39, abs=1)
    assert found["idle_ns"] == pytest.approx(60, abs=1)
    assert found["margin_ns"] == pytest.approx(21, abs=1.5)
    assert found["stray_edges"] == 0


def test_edge_after_idle_is_stray_and_makes_the_margin_negative(tmp_path):
    found = post_idle.figures(idle_folder(tmp_path, [10e-9] * WINDOWS, stray=4))
    assert found["stray_edges"] == 2
    assert found["margin_ns"] == pytest.approx(-110, abs=1.5)
    assert found["last_clk_ns_4"] == pytest.approx(170, abs=1)


def test_idle_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasureError):
        post_idle.figures(idle_folder(tmp_path, [10e-9] * WINDOWS, idle_misses=3))


def test_missing_or_garbled_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("vdd_v = 1.8\n")
    with pytest.raises(MeasureError):
        post_idle.figures(tmp_path)
    (tmp_path / "idle.txt").write_text("0 0 0 0 0 0 0 0\n1e-9 x 1e-9 0 1e-9 0 1e-9 0\n")
    with pytest.raises(MeasureError):
        post_idle.figures(tmp_path)


@pytest.mark.parametrize("firsts", [[(10 + 2 * k) * 1e-9 for k in range(WINDOWS)], [(36 - 2 * k) * 1e-9 for k in range(WINDOWS)]])
def test_setup_is_the_shortest_window_d_to_clk_rise_in_either_order(tmp_path, firsts):
    found = post_idle.figures(idle_folder(tmp_path, [10e-9] * WINDOWS, firsts=firsts, window_lead=4e-9))
    assert found["setup_ns"] == pytest.approx(14, abs=1)
    assert max(found[f"setup_ns_{k}"] for k in range(WINDOWS)) == pytest.approx(40, abs=1)


def test_setup_waits_for_a_rising_clk_edge(tmp_path):
    found = post_idle.figures(idle_folder(tmp_path, [10e-9] * WINDOWS, falling_first=6, window_lead=4e-9))
    assert found["setup_ns_6"] == pytest.approx(86.5, abs=1)
    assert found["setup_ns_5"] == pytest.approx(24, abs=1)
    assert found["setup_ns"] == pytest.approx(24, abs=1)


def test_window_d_missing_before_an_opening_fails(tmp_path):
    with pytest.raises(MeasureError, match="window_d"):
        post_idle.figures(idle_folder(tmp_path, [10e-9] * WINDOWS, window_missing=5))
