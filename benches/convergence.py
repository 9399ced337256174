"""Time-step convergence of the gated bench: one corner, several transient settings side by side.

The gated deck comes from `signoff sim` at the corner, so it carries that corner's header and
cells. Each setting is a copy of the deck with its own options and .tran line, run in its own
folder on one thread. The table goes to standard output as reStructuredText.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time as clock
import tomllib

import numpy as np

from measure import MeasureError, count_edges, crossings, read_values, read_wrdata
import post_gated

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIRST_GATE = 8.0e-6
GATE_PITCH = 5.0e-6
GATES = 10

# label: (options line, .tran line)
SETTINGS = {
    "fixed_0p2n": ("", ".tran 0.2n 58u"),
    "fixed_0p5n": ("", ".tran 0.5n 58u"),
    "fixed_1n": ("", ".tran 1n 58u"),
    "fixed_10n": ("", ".tran 10n 58u"),
    "reltol_1e-4_cap_50n": (".option reltol=1e-4", ".tran 1n 58u 0 50n"),
    "gear_reltol_1e-4_cap_50n": (".option reltol=1e-4 method=gear", ".tran 1n 58u 0 50n"),
    "reltol_1e-4_trtol_1_cap_50n": (".option reltol=1e-4 trtol=1", ".tran 1n 58u 0 50n"),
    "reltol_5e-5_trtol_1_cap_50n": (".option reltol=5e-5 trtol=1", ".tran 1n 58u 0 50n"),
    "reltol_2e-4_trtol_1_cap_50n": (".option reltol=2e-4 trtol=1", ".tran 1n 58u 0 50n"),
    "reltol_5e-4_trtol_1_cap_50n": (".option reltol=5e-4 trtol=1", ".tran 1n 58u 0 50n"),
    "reltol_1e-3_trtol_1_cap_50n": (".option reltol=1e-3 trtol=1", ".tran 1n 58u 0 50n"),
    "klu_reltol_1e-4_trtol_1_cap_50n": (".option klu reltol=1e-4 trtol=1", ".tran 1n 58u 0 50n"),
    "klu_reltol_5e-5_trtol_1_cap_50n": (".option klu reltol=5e-5 trtol=1", ".tran 1n 58u 0 50n"),
    "klu_reltol_2e-4_trtol_1_cap_50n": (".option klu reltol=2e-4 trtol=1", ".tran 1n 58u 0 50n"),
    "klu_reltol_5e-4_trtol_1_cap_50n": (".option klu reltol=5e-4 trtol=1", ".tran 1n 58u 0 50n"),
    "klu_reltol_1e-3_trtol_1_cap_50n": (".option klu reltol=1e-3 trtol=1", ".tran 1n 58u 0 50n"),
    "bypass_reltol_1e-4_trtol_1_cap_50n": (".option bypass=1 reltol=1e-4 trtol=1", ".tran 1n 58u 0 50n"),
    "bypass_reltol_2e-4_trtol_1_cap_50n": (".option bypass=1 reltol=2e-4 trtol=1", ".tran 1n 58u 0 50n"),
}


def gate_edges(time, value, level):
    """Rising crossings in each gate, from half a microsecond before it opens to half after it closes."""
    counts = []
    for gate in range(GATES):
        start = FIRST_GATE + gate * GATE_PITCH - 0.5e-6
        counts.append(count_edges(time, value, level, start, start + GATE_PITCH))
    return counts


def period_range(time, value, level, start, stop):
    """Shortest and longest cycle between start and stop, from rising crossings."""
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges between {start:g} and {stop:g} s")
    periods = np.diff(edges)
    return float(periods.min()), float(periods.max())


def newton_per_point(log_text):
    iterations = re.search(r"Transient iterations\s*=?\s*(\d+)", log_text)
    points = re.search(r"Transient timepoints\s*=?\s*(\d+)", log_text)
    if not iterations or not points:
        raise MeasureError("the log has no rusage counts")
    return int(iterations.group(1)) / int(points.group(1))


def variant(base_deck, options, tran):
    """The deck with one setting; the project's own step options are taken out of its header."""
    lines = [re.sub(r"\s(?:(?:reltol|trtol|method|bypass)=\S+|klu|sparse)(?=\s|$)", "", line)
             if line.lower().startswith(".option") else line for line in base_deck.splitlines()]
    trans = [index for index, line in enumerate(lines) if line.lower().startswith(".tran")]
    if len(trans) != 1:
        raise MeasureError(f"expected one .tran line in the deck, found {len(trans)}")
    lines[trans[0]] = tran
    if options:
        lines.insert(trans[0], options)
    ends = [index for index, line in enumerate(lines) if line.lower() == ".endc"]
    if not ends:
        raise MeasureError("the deck has no .endc")
    lines.insert(ends[-1], "rusage all")
    return "\n".join(lines) + "\n"


def run_all(base, out, labels, jobs):
    """Runs each setting's deck, at most jobs at once; CPU seconds of each child from wait4."""
    deck = (base / "run.sp").read_text()
    waiting = list(labels)
    running = {}
    cpu = {}
    while waiting or running:
        while waiting and len(running) < jobs:
            label = waiting.pop(0)
            folder = out / label
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            options, tran = SETTINGS[label]
            (folder / "run.sp").write_text(variant(deck, options, tran))
            shutil.copy(base / "cells.spice", folder / "cells.spice")
            shutil.copy(base / ".spiceinit", folder / ".spiceinit")
            log = open(folder / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = (label, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        label, log = running.pop(pid)
        log.close()
        if os.waitstatus_to_exitcode(status) != 0:
            raise MeasureError(f"ngspice failed for {label}, see {out / label / 'run.log'}")
        cpu[label] = usage.ru_utime + usage.ru_stime
    return cpu


def summary(folder, cpu):
    figures = post_gated.figures(folder)
    level = read_values(folder / "run.log")["vdd_v"] / 2
    time, value = read_wrdata(folder / "clk.txt", ["clk"])["clk"]
    shortest, longest = period_range(time, value, level, post_gated.FREE_RUN[0], 6e-6)
    return {
        "freq_mhz": figures["freq_mhz"],
        "gated_edges": figures["gated_edges"],
        "count_error": figures["count_error"],
        "gates": gate_edges(time, value, level),
        "periods_ns": (shortest * 1e9, longest * 1e9),
        "newton": newton_per_point((folder / "run.log").read_text()),
        "cpu_s": cpu,
    }


def views(config=ROOT / "signoff" / "itd.toml"):
    """Which cells the bench simulates from their extracted layouts, as signoff/itd.toml says."""
    cells = tomllib.loads(config.read_text()).get("cell", [])
    drawn = sorted(cell["name"] for cell in cells if "layout" in cell)
    return (", ".join(drawn) + " extracted, the rest schematic") if drawn else "schematic"


def table(rows, reference):
    ref = rows[reference]
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Settings", "     - Cycle, free run (ns)", "     - Settled (MHz)",
             "     - Against reference (%)", "     - Gated edges", "     - Gates unlike reference",
             "     - Gated count error", "     - Newton a point", "     - CPU (s)"]
    for label, row in rows.items():
        options, tran = SETTINGS[label]
        setting = " ".join(part for part in (options, tran) if part)
        offset = 100 * (row["freq_mhz"] / ref["freq_mhz"] - 1)
        unlike = sum(1 for mine, theirs in zip(row["gates"], ref["gates"]) if mine != theirs)
        lines += [f"   * - ``{setting}``",
                  f"     - {row['periods_ns'][0]:.1f} to {row['periods_ns'][1]:.1f}",
                  f"     - {row['freq_mhz']:.4f}",
                  f"     - {offset:+.3f}",
                  f"     - {row['gated_edges']}",
                  f"     - {unlike} of {GATES}",
                  f"     - {row['count_error']:.2f}",
                  f"     - {row['newton']:.1f}",
                  f"     - {row['cpu_s']:.0f}"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow_cold")
    parser.add_argument("--out", default="build/convergence")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--reference", default="fixed_0p2n")
    parser.add_argument("labels", nargs="*", default=list(SETTINGS))
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    try:
        unknown = [label for label in args.labels + [args.reference] if label not in SETTINGS]
        if unknown:
            raise MeasureError("unknown settings: " + " ".join(unknown))
        labels = list(dict.fromkeys([args.reference] + args.labels))
        started = clock.time()
        # signoff sim exits 1 for a missed row as well as for a failed run, so the deck's own
        # folder decides: it must hold the deck, its cells and a log with the figures.
        subprocess.run(["signoff", "sim", "signoff/itd.toml", "gated", "--corner", args.corner, "--out",
                        str(out / "signoff")], cwd=ROOT, stdout=subprocess.DEVNULL)
        base = out / "signoff" / "spec" / "gated" / args.corner
        post_gated.figures(base)
        shutil.copy(out / "signoff" / "spice" / ".spiceinit", base / ".spiceinit")
        cpu = run_all(base, out, labels, args.jobs)
        rows = {label: summary(out / label, cpu[label]) for label in labels}
        print(f"Gated bench at {args.corner}, {views()}, code 12 "
              f"({len(labels)} runs, {(clock.time() - started) / 60:.0f} minutes of wall time)\n")
        print(table(rows, args.reference))
        for label, row in rows.items():
            print(f"{label}: edges a gate {row['gates']}", file=sys.stderr)
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
