import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import ring_hold  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
LEVEL = VDD / 2
PERIOD = 125e-9
HIGH = 60e-9
STAGE = PERIOD / 14


def wave(edges, stop, start_level=0.0):
    """Breakpoints of a signal that switches rail at each given time with a 1 ns ramp centred there."""
    time, value, level = [0.0], [start_level], start_level
    for moment in sorted(edges):
        time += [moment - 0.5e-9, moment + 0.5e-9]
        value += [level, VDD - level]
        level = VDD - level
    time.append(stop)
    value.append(level)
    return np.array(time), np.array(value)


def tap_edges(first_rise, stop):
    """Rise and fall times of a free-running tap, HIGH out of each PERIOD."""
    edges = []
    moment = first_rise
    while moment < stop:
        edges += [moment, moment + HIGH]
        moment += PERIOD
    return [t for t in edges if t < stop]


FIRST = ring_hold.SETTLE + 20e-9
STOP_FREE = ring_hold.SETTLE + 0.5e-6


def free_copy():
    edges = tap_edges(FIRST, STOP_FREE)
    return {"tap": wave(edges, STOP_FREE)}


def held_copy(edge, error, clk_after):
    """A copy closed LAG past its crossing, reopened HOLD later, resuming error late."""
    crossing = FIRST if edge == "rise" else FIRST + HIGH
    close = crossing + ring_hold.LAG
    reopen = close + ring_hold.HOLD
    stop = reopen + ring_hold.AFTER
    gap = HIGH if edge == "rise" else PERIOD - HIGH
    before = [t for t in tap_edges(FIRST, close) if t <= crossing]
    resume = reopen + (gap - ring_hold.LAG) + error
    if edge == "rise":
        after = [resume] + tap_edges(resume + PERIOD - HIGH, stop)
    else:
        after = tap_edges(resume, stop)
    gate = wave([ring_hold.OPEN, close, reopen], stop)
    clk = wave([close + delay for delay in clk_after], stop, start_level=VDD)
    return {"gate": gate, "tap": wave(before + after, stop), "clk": clk}


def test_hold_figures_of_a_known_run():
    found = ring_hold.figures(free_copy(), held_copy("rise", 2e-9, [400e-9]),
                              held_copy("fall", -4e-9, [30e-9, 3e-6]), LEVEL)
    assert found["period_ns"] == pytest.approx(125.0, abs=1e-3)
    assert found["half_ns"] == pytest.approx(60.0, abs=1e-3)
    assert found["run_ns_rise"] == pytest.approx(62.0, abs=1e-3)
    assert found["run_ns_fall"] == pytest.approx(61.0, abs=1e-3)
    assert found["phase_error_stages_rise"] == pytest.approx(2e-9 / STAGE, abs=1e-3)
    assert found["phase_error_stages_fall"] == pytest.approx(-4e-9 / STAGE, abs=1e-3)
    assert found["phase_error_stages"] == pytest.approx(4e-9 / STAGE, abs=1e-3)
    assert found["hold_edges_rise"] == 1
    assert found["hold_edges_fall"] == 2
    assert found["last_edge_ns_rise"] == pytest.approx(400.0, abs=1e-3)
    assert found["last_edge_ns_fall"] == pytest.approx(3000.0, abs=1e-3)
    assert found["late_edges"] == 1


def test_worst_phase_error_is_taken_from_either_copy():
    rise_worse = ring_hold.figures(free_copy(), held_copy("rise", 6e-9, []), held_copy("fall", 1e-9, []), LEVEL)
    fall_worse = ring_hold.figures(free_copy(), held_copy("rise", 1e-9, []), held_copy("fall", -6e-9, []), LEVEL)
    assert rise_worse["phase_error_stages"] == pytest.approx(6e-9 / STAGE, abs=1e-3)
    assert fall_worse["phase_error_stages"] == pytest.approx(6e-9 / STAGE, abs=1e-3)
    assert rise_worse["late_edges"] == fall_worse["late_edges"] == 0
    assert rise_worse["last_edge_ns_rise"] == 0.0


def test_a_gate_that_never_reopens_fails():
    copy = held_copy("rise", 0.0, [])
    time, gate = copy["gate"]
    copy["gate"] = (time, np.where(time > ring_hold.OPEN + 10e-9, 0.0, gate))
    with pytest.raises(MeasureError):
        ring_hold.figures(free_copy(), copy, held_copy("fall", 0.0, []), LEVEL)


def test_a_free_run_that_stops_early_fails():
    short = {"tap": wave(tap_edges(FIRST, FIRST + 0.9 * PERIOD), STOP_FREE)}
    with pytest.raises(MeasureError):
        ring_hold.figures(short, held_copy("rise", 0.0, []), held_copy("fall", 0.0, []), LEVEL)


def test_a_tap_that_never_resumes_fails():
    copy = held_copy("fall", 0.0, [])
    time, tap = copy["tap"]
    copy["tap"] = (time, np.where(time > FIRST + PERIOD, 0.0, tap))
    with pytest.raises(MeasureError):
        ring_hold.figures(free_copy(), held_copy("rise", 0.0, []), copy, LEVEL)
