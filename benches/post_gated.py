"""Figures of the gated bench: edges counted in ten gates against the settled frequency."""

import os
import sys

from measure import MeasureError, count_edges, frequency, print_figures, read_values, read_wrdata

FREE_RUN = (2e-6, 24)
GATES = (7e-6, 57.5e-6)
GATED_TIME = 10 * 4.000e-6


def figures(folder):
    values = read_values(os.path.join(folder, "run.log"))
    if "vdd_v" not in values:
        raise MeasureError("run.log lacks vdd_v")
    level = values["vdd_v"] / 2
    time, clock = read_wrdata(os.path.join(folder, "clk.txt"), ["clk"])["clk"]
    settled = frequency(time, clock, level, *FREE_RUN)
    edges = count_edges(time, clock, level, *GATES)
    return {
        "freq_mhz": settled / 1e6,
        "gated_edges": edges,
        "count_error": abs(edges - GATED_TIME * settled),
    }


if __name__ == "__main__":
    try:
        print_figures(figures(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        print(f"post_gated: {error}", file=sys.stderr)
        sys.exit(1)
