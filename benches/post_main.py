"""Figures of the main bench from its log and the reference clock."""

import os
import sys

from measure import (MeasureError, average, count_error, decode_count, frequency, print_figures,
                     read_values, read_wrdata)

REFERENCE_START = 2e-6
REFERENCE_PERIODS = 20


def figures(folder):
    values = read_values(os.path.join(folder, "run.log"))
    needed = ["itd", "tone", "strobe", "vdd_v"]
    needed += [f"q{side}{bit}" for side in "ab" for bit in range(12)]
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasureError("run.log lacks " + " ".join(missing))
    vdd = values["vdd_v"]
    count_a = decode_count([values[f"qa{bit}"] for bit in range(11, -1, -1)], vdd)
    count_b = decode_count([values[f"qb{bit}"] for bit in range(11, -1, -1)], vdd)

    clock = read_wrdata(os.path.join(folder, "clk_reference.txt"), ["clk_r"])["clk_r"]
    settled = frequency(*clock, vdd / 2, REFERENCE_START, REFERENCE_PERIODS)

    # The ammeter reads current into the A-leads copy from the supply, iref included, over the
    # counted period.
    time, current = read_wrdata(os.path.join(folder, "supply.txt"), ["supply_a", "supply_b"])["supply_a"]
    supply = average(time, current, values["strobe"] - 1 / values["tone"], values["strobe"])
    if supply <= 0:
        raise MeasureError(f"supply current {supply:g} A has the wrong sign")
    return {
        "count_a_leads": count_a,
        "count_b_leads": count_b,
        "freq_mhz": settled / 1e6,
        "count_error": count_error(count_a, count_b, settled, values["itd"]),
        "supply_ua": supply * 1e6,
    }


if __name__ == "__main__":
    try:
        print_figures(figures(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        print(f"post_main: {error}", file=sys.stderr)
        sys.exit(1)
