"""Figures of the idle bench: for every window, window_d to the first clk rise, and the last clk edge to idle."""

import math
import os
import sys

import numpy as np

from measure import MeasureError, crossings, print_figures, read_values, read_wrdata

WINDOWS = 14


def figures(folder):
    values = read_values(os.path.join(folder, "run.log"))
    if "vdd_v" not in values:
        raise MeasureError("run.log lacks vdd_v")
    level = values["vdd_v"] / 2
    data = read_wrdata(os.path.join(folder, "idle.txt"), ["gate", "clk", "idle", "window_d"])
    time, gate = data["gate"]
    opens = crossings(time, gate, level, "rise")
    closes = crossings(time, gate, level, "fall")
    if len(opens) != WINDOWS or len(closes) != WINDOWS or np.any(closes <= opens):
        raise MeasureError(f"expected {WINDOWS} gate pulses, found {len(opens)} openings and {len(closes)} closings")
    clk_time, clk = data["clk"]
    edges = np.sort(np.concatenate([crossings(clk_time, clk, level, edge) for edge in ("rise", "fall")]))
    idle_time, idle = data["idle"]
    idle_rises = crossings(idle_time, idle, level, "rise")
    clk_rises = crossings(clk_time, clk, level, "rise")
    window_time, window = data["window_d"]
    window_rises = crossings(window_time, window, level, "rise")

    found = {}
    bounds = list(opens[1:]) + [math.inf]
    for index, (start, close, following) in enumerate(zip(opens, closes, bounds)):
        inside = edges[(edges > start) & (edges < following)]
        if not len(inside):
            raise MeasureError(f"no clk edge in window {index}")
        rises = idle_rises[(idle_rises > close) & (idle_rises < following)]
        if not len(rises):
            raise MeasureError(f"idle never rose after window {index}")
        # the counter's direction flops must settle before the first counted (rising) clk edge
        previous = closes[index - 1] if index else -math.inf
        opening = window_rises[(window_rises > previous) & (window_rises <= start)]
        if not len(opening):
            raise MeasureError(f"window_d never rose before gate opening {index}")
        counted = clk_rises[(clk_rises > opening[-1]) & (clk_rises < following)]
        if not len(counted):
            raise MeasureError(f"no rising clk edge in window {index}")
        found[index] = {
            "setup_ns": (counted[0] - opening[-1]) * 1e9,
            "last_clk_ns": (inside[-1] - close) * 1e9,
            "idle_ns": (rises[0] - close) * 1e9,
            "stray_edges": int(np.count_nonzero(inside > rises[0])),
        }

    figures = {}
    for index, window in found.items():
        figures.update({f"{name}_{index}": value for name, value in window.items()})
    figures.update({
        "last_clk_ns": max(window["last_clk_ns"] for window in found.values()),
        "idle_ns": min(window["idle_ns"] for window in found.values()),
        "setup_ns": min(window["setup_ns"] for window in found.values()),
        "margin_ns": min(window["idle_ns"] - window["last_clk_ns"] for window in found.values()),
        "stray_edges": sum(window["stray_edges"] for window in found.values()),
    })
    return figures


if __name__ == "__main__":
    try:
        print_figures(figures(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        print(f"post_idle: {error}", file=sys.stderr)
        sys.exit(1)
