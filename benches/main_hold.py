"""Main bench with its holds steered just past the ring tap's rising and falling crossings.

A first run at the given ITD finds where the ring's tap stands when the counted period's first
window closes. The ITD is then shortened so that the window closes a few nanoseconds after the
tap has crossed mid-supply rising, and again falling, and both steered runs are judged like the
main bench. The held tap and any clk edge during the 80 us hold that follows are printed.
"""

import argparse
from concurrent.futures import ThreadPoolExecutor
import pathlib
import subprocess
import sys

import numpy as np

from measure import MeasureError, count_edges, crossings, read_values, read_wrdata
import main_run

ROOT = pathlib.Path(__file__).resolve().parent.parent
NAMES = ["tap", "gate", "clk"]
PAST = 2e-9
FIRST_COUNTED = 15e-6


def run(corner, itd, out):
    """One probed main run; returns its command folder."""
    subprocess.run(["signoff", "sim", "signoff/itd.toml", "main", "--corner", corner, "--at", f"itd={itd:.6e}",
                    "--at", "probe=1", "--out", str(out)], cwd=ROOT, stdout=subprocess.DEVNULL)
    found = sorted((out / "spec" / "main").glob(f"{corner}*/a_leads/probe.txt"))
    if len(found) != 1:
        raise MeasureError(f"expected one probe.txt of the main bench under {out}, found {len(found)}")
    return found[0].parent.parent


def gate_intervals(time, gate, level):
    rises = crossings(time, gate, level, "rise")
    falls = crossings(time, gate, level, "fall")
    intervals = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            intervals.append((float(rise), float(later[0])))
    return intervals


def hold_of(folder):
    """The first counted window's close and the hold after it, from the A-leads probe."""
    values = read_values(folder / "a_leads" / "run.log")
    if "vdd_v" not in values:
        raise MeasureError("the A-leads run.log lacks vdd_v")
    level = values["vdd_v"] / 2
    data = read_wrdata(folder / "a_leads" / "probe.txt", NAMES)
    time = data["tap"][0]
    tap, gate, clk = (data[name][1] for name in NAMES)
    windows = [window for window in gate_intervals(time, gate, level) if window[0] > FIRST_COUNTED]
    if len(windows) < 2:
        raise MeasureError(f"{len(windows)} windows after the first strobe, two needed")
    (opened, closed), (reopened, _) = windows[0], windows[1]
    past = {}
    for edge in ("rise", "fall"):
        moments = crossings(time, tap, level, edge)
        moments = moments[(moments > opened) & (moments < closed)]
        if not len(moments):
            raise MeasureError(f"no {edge} tap crossing inside the window")
        past[edge] = closed - float(moments[-1])
    return {
        "closed": closed,
        "reopened": reopened,
        "past_ns": {edge: value * 1e9 for edge, value in past.items()},
        "held_v": float(np.interp(closed + 100e-9, time, tap)),
        "end_v": float(np.interp(reopened - 10e-9, time, tap)),
        "hold_edges": count_edges(time, clk, level, closed + 100e-9, reopened),
    }


def steered_itd(itd, hold, edge, past=PAST):
    """ITD that moves the window's close to `past` after the last `edge` tap crossing."""
    return itd - (hold["past_ns"][edge] * 1e-9 - past)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="fast_hot")
    parser.add_argument("--itd", default="20u")
    parser.add_argument("--out", default="build/hold")
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    try:
        itd = main_run.spice_number(args.itd)
        located = hold_of(run(args.corner, itd, out / "locate"))
        print(f"locate: itd {itd * 1e6:.4f} us, closed {located['past_ns']['rise']:.1f} ns after the rising and "
              f"{located['past_ns']['fall']:.1f} ns after the falling crossing")
        steered = {edge: steered_itd(itd, located, edge) for edge in ("rise", "fall")}
        with ThreadPoolExecutor(max_workers=2) as pool:
            folders = {edge: pool.submit(run, args.corner, steered[edge], out / edge) for edge in steered}
        for edge in ("rise", "fall"):
            folder = folders[edge].result()
            hold = hold_of(folder)
            figures = main_run.figures(folder)
            print(f"{edge}: itd {steered[edge] * 1e6:.4f} us, closed {hold['past_ns'][edge]:.1f} ns past the "
                  f"tap's mid-supply {edge}, tap held at {hold['held_v']:.3f} V and "
                  f"{hold['end_v']:.3f} V after {(hold['reopened'] - hold['closed']) * 1e6:.1f} us, "
                  f"{hold['hold_edges']} clk edges in the hold, counts {figures['count_a_leads']:.0f} and "
                  f"{figures['count_b_leads']:.0f}, count_error {figures['count_error']:.2f}")
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"main_hold: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
