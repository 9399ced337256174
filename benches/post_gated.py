"""Figures of the gated bench: the count of ten 4.000 us gates against the settled frequency.

The settled frequency f comes from the free run, and X = 40.0 us x f is the expected count. We
read the ring's phase from the clk edges in cycles. At the first opening o the phase still to run
before the first edge e_first is (e_first - o) f, so the phase already done is
phi_start = 1 - (e_first - o) f. At the last close c the phase done since the last edge e_last is
phi_end = (c - e_last) f. With n rising clk edges from o to c, the phase-continuous count is

    C = n + phi_end - phi_start

and the nine holds between the gates lose

    loss_ns = (X - C) / (9 f)

of ring time each (negative for a gain). The buffer's delay drops out of C because it shifts the
edges at both ends alike. A counter shows n = floor(phi_start + C) edges, so over every start
phase it shows floor(C) or ceil(C), and the count error at the worst start phase is

    count_error = max(X - floor(C), ceil(C) - X, |N - X|)

where N is the count of this run, which can only differ from floor(C) or ceil(C) when a hold adds
or swallows an edge. The losses are taken from this run's holds, whose held states follow from
its own start phase.
"""

import math
import os
import sys

import numpy as np

from measure import (MeasureError, count_edges, crossings, frequency_within, print_figures, read_values,
                     read_wrdata)

# The free run lasts from 1 to 6 us. 22 periods from 2 us fit before its close down to 5.75 MHz,
# below the 6.2 MHz that the ring's own row admits at code 12.
FREE_RUN = (2e-6, 22)
FREE_RUN_END = 6e-6
GATES = (7e-6, 57.5e-6)
GATE_COUNT = 10
GATE_TIME = 4.000e-6
# A gate whose width at the ring's gate pin is off by more than this is a bench fault. The kit
# buffer that drives the pin falls about 0.1 ns slower than it rises, which widens every gate by
# that much, under 0.01 counts over the ten gates.
GATE_TOLERANCE = 0.5e-9


def gate_times(time, gate, level):
    """Openings and closes of the ten gates at the ring's gate pin, checked for width."""
    opens = crossings(time, gate, level, "rise")
    closes = crossings(time, gate, level, "fall")
    opens = opens[opens > FREE_RUN_END]
    closes = closes[closes > FREE_RUN_END + 1e-6]
    if len(opens) != GATE_COUNT or len(closes) != GATE_COUNT:
        raise MeasureError(f"expected {GATE_COUNT} gates, found {len(opens)} openings and {len(closes)} closes")
    widths = closes - opens
    if np.any(np.abs(widths - GATE_TIME) > GATE_TOLERANCE):
        worst = widths[np.argmax(np.abs(widths - GATE_TIME))]
        raise MeasureError(f"a gate is {worst * 1e6:.6f} us wide at mid-supply, not {GATE_TIME * 1e6:.3f}")
    return opens, closes


def gate_error(opens, closes):
    """Largest departure of a gate's width from GATE_TIME."""
    return float(np.max(np.abs(closes - opens - GATE_TIME)))


def hold_losses(edges, opens, closes, settled):
    """Ring time lost in each hold between gates: edge-to-edge time across it, less the hold, less a period.

    The last edge before the reopening may come after the close, from an edge in flight.
    """
    losses = []
    for close, reopen in zip(closes[:-1], opens[1:]):
        before = edges[edges < reopen]
        after = edges[edges > reopen]
        if not len(before) or not len(after):
            raise MeasureError(f"no clk edge on both sides of the hold at {reopen:g} s")
        losses.append((after[0] - before[-1]) - (reopen - close) - 1 / settled)
    return losses


def figures(folder):
    values = read_values(os.path.join(folder, "run.log"))
    if "vdd_v" not in values:
        raise MeasureError("run.log lacks vdd_v")
    level = values["vdd_v"] / 2
    time, clock = read_wrdata(os.path.join(folder, "clk.txt"), ["clk"])["clk"]
    opens, closes = gate_times(*read_wrdata(os.path.join(folder, "gate.txt"), ["gate"])["gate"], level)
    settled = frequency_within(time, clock, level, FREE_RUN[0], FREE_RUN_END, FREE_RUN[1])

    edges = crossings(time, clock, level, "rise")
    inside = edges[(edges >= opens[0]) & (edges <= closes[-1])]
    if len(inside) < 2:
        raise MeasureError(f"only {len(inside)} clk edges in the gates")
    start_phase = 1 - (inside[0] - opens[0]) * settled
    end_phase = (closes[-1] - inside[-1]) * settled
    continuous = len(inside) + end_phase - start_phase
    expected = GATE_COUNT * GATE_TIME * settled
    counted = count_edges(time, clock, level, *GATES)
    worst = max(expected - math.floor(continuous), math.ceil(continuous) - expected, abs(counted - expected))

    found = {
        "freq_mhz": settled / 1e6,
        "gated_edges": counted,
        "start_phase": start_phase,
        "end_phase": end_phase,
        "continuous_count": continuous,
        "expected_count": expected,
        "loss_ns": (expected - continuous) / ((GATE_COUNT - 1) * settled) * 1e9,
        "gate_error_ns": gate_error(opens, closes) * 1e9,
    }
    losses = hold_losses(edges, opens, closes, settled)
    found.update({f"loss_ns_{index}": loss * 1e9 for index, loss in enumerate(losses, start=1)})
    found["count_error"] = worst
    return found


if __name__ == "__main__":
    try:
        print_figures(figures(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        print(f"post_gated: {error}", file=sys.stderr)
        sys.exit(1)
