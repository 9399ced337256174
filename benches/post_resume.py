"""Figures of the resume bench: gate opening to the first ring transition, and the buffer's hold current."""

import os
import sys

from measure import MeasureError, average, crossings, first_crossing, print_figures, read_values, read_wrdata

STAGES = [f"stage{index}" for index in range(1, 8)]
OPENINGS = 10
SETTLED_HOLD = 200e-9


def figures(folder):
    values = read_values(os.path.join(folder, "run.log"))
    if "vdd_v" not in values:
        raise MeasureError("run.log lacks vdd_v")
    level = values["vdd_v"] / 2
    data = read_wrdata(os.path.join(folder, "resume.txt"), ["gate", "supply"] + STAGES)
    time, gate = data["gate"]
    opens = crossings(time, gate, level, "rise")[1:]
    closes = crossings(time, gate, level, "fall")
    if len(opens) != OPENINGS or len(closes) != OPENINGS + 1:
        raise MeasureError(f"expected {OPENINGS} gate openings after the first run, found {len(opens)}")
    stages = [data[name][1] for name in STAGES]
    resume = [first_crossing(time, stages, level, start) - start for start in opens]
    supply_time, supply = data["supply"]
    hold = [average(supply_time, supply, close + SETTLED_HOLD, start) for close, start in zip(closes, opens)]
    figures = {f"resume_ns_{index}": delay * 1e9 for index, delay in enumerate(resume)}
    figures.update({f"hold_ua_{index}": current * 1e6 for index, current in enumerate(hold)})
    figures.update({
        "resume_ns": max(resume) * 1e9,
        "hold_ua": max(hold) * 1e6,
    })
    return figures


if __name__ == "__main__":
    try:
        print_figures(figures(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        print(f"post_resume: {error}", file=sys.stderr)
        sys.exit(1)
