import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import hold_phase  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 0.2e-9
LEVEL = 0.9


def run(loss, period=125e-9, holds=6):
    """Square clk whose ring phase stands still in each hold and loses `loss` seconds after each reopening.

    A loss holds the phase still for that long after the reopening, and a gain (a negative loss)
    runs it at twice the rate for as long, so no clk edge jumps.
    """
    closes, opens = hold_phase.schedule()
    closes, opens = closes[:holds], opens[:holds]
    stop = opens[-1] + 0.5e-6
    time = np.arange(0, stop, STEP)
    running = np.zeros_like(time)
    running[time >= hold_phase.OPEN] = 1.0
    for close, reopen in zip(closes, opens):
        running[(time >= close) & (time < reopen)] = 0.0
        running[(time >= reopen) & (time < reopen + abs(loss))] = 0.0 if loss > 0 else 2.0
    phase = np.cumsum(running) * STEP / period
    clock = np.where((phase % 1.0) < 0.5, 1.8, 0.0)
    clock[time < hold_phase.OPEN] = 0.0
    gate = np.zeros_like(time)
    gate[time >= hold_phase.OPEN] = 1.8
    for close, reopen in zip(closes, opens):
        gate[(time >= close) & (time < reopen)] = 0.0
    return time, clock, time, gate


@pytest.mark.parametrize("loss", [4e-9, -3e-9])
def test_loss_of_every_hold_either_sign(loss):
    found, phases, losses = hold_phase.figures(*run(loss), LEVEL)
    assert found["freq_mhz"] == pytest.approx(8.0, rel=1e-3)
    assert found["loss_ns"] == pytest.approx(loss * 1e9, abs=0.3)
    assert np.all(np.abs(losses - loss * 1e9) < 0.5)
    assert np.all((phases >= 0) & (phases < 1))


def test_hold_without_an_edge_after_it_fails():
    time, clock, gate_time, gate = run(2e-9)
    clock[time > hold_phase.schedule()[1][2]] = 0.0
    with pytest.raises(MeasureError):
        hold_phase.figures(time, clock, gate_time, gate, LEVEL)
