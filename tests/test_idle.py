import numpy as np
import pytest

import post_idle
from measure import MeasureError

STEP = 0.5e-9


def pulse_train(time, starts, stops):
    value = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        value[(time >= start) & (time < stop)] = 1.8
    return value


def idle_folder(tmp_path, lasts, idle_delay=60e-9, stray=None, idle_misses=None):
    """Ten gate pulses; clk toggles every 62.5 ns inside each and stops lasts[k] after the close."""
    time = np.arange(0, 30e-6, STEP)
    opens = np.array([2e-6 + 2.5e-6 * k for k in range(10)])
    closes = opens + 1e-6
    gate = pulse_train(time, opens, closes)
    edges = []
    for start, close, last in zip(opens, closes, lasts):
        edges += list(np.arange(start + 20e-9, close, 62.5e-9)) + [close + last]
    if stray is not None:
        edges.append(closes[stray] + idle_delay + 100e-9)
    edges = np.sort(edges)
    clk = np.zeros_like(time)
    for index, edge in enumerate(edges):
        clk[time >= edge] = 1.8 if index % 2 == 0 else 0.0
    idle = pulse_train(time, closes + idle_delay, list(opens[1:]) + [time[-1] + 1])
    if idle_misses is not None:
        idle[(time > closes[idle_misses]) & (time < opens[idle_misses + 1])] = 0.0
    with open(tmp_path / "idle.txt", "w") as handle:
        for index, moment in enumerate(time):
            handle.write(f"{moment:.12e} {gate[index]} {moment:.12e} {clk[index]} {moment:.12e} {idle[index]}\n")
    (tmp_path / "run.log").write_text("vdd_v = 1.8\n")
    return tmp_path


@pytest.mark.parametrize("lasts", [[5e-9 * k for k in range(10)], [5e-9 * (9 - k) for k in range(10)]])
def test_idle_margin_is_the_worst_window_in_either_order(tmp_path, lasts):
    found = post_idle.figures(idle_folder(tmp_path, lasts))
    assert found["last_clk_ns"] == pytest.approx(45, abs=1)
    assert found["idle_ns"] == pytest.approx(60, abs=1)
    assert found["margin_ns"] == pytest.approx(15, abs=1.5)
    assert found["stray_edges"] == 0


def test_edge_after_idle_is_stray_and_makes_the_margin_negative(tmp_path):
    found = post_idle.figures(idle_folder(tmp_path, [10e-9] * 10, stray=4))
    assert found["stray_edges"] == 1
    assert found["margin_ns"] == pytest.approx(-100, abs=1.5)
    assert found["last_clk_ns_4"] == pytest.approx(160, abs=1)


def test_idle_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasureError):
        post_idle.figures(idle_folder(tmp_path, [10e-9] * 10, idle_misses=3))


def test_missing_or_garbled_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("vdd_v = 1.8\n")
    with pytest.raises(MeasureError):
        post_idle.figures(tmp_path)
    (tmp_path / "idle.txt").write_text("0 0 0 0 0\n1e-9 x 1e-9 0 1e-9 0\n")
    with pytest.raises(MeasureError):
        post_idle.figures(tmp_path)
