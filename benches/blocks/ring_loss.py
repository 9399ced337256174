"""Loss per hold of the gated testbench, as drawn and with vbn and vbp decoupled.

The gated deck comes from `signoff sim` at one corner, with that corner's header and cells. Two
copies of it, cut after the fourth gate, run side by side: one that also writes vbn and vbp, and
one with a capacitor on each of them as well. The capacitors take up the charge that the gate
switches kick into the bias lines at every gate edge, so the difference in loss per hold is the
share of those kicks. For each hold we print the loss, the step of each bias line across the close
and the reopening, and how much longer than settled the first periods after the reopening run.
"""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import MeasureError, crossings, frequency_within, read_values, read_wrdata  # noqa: E402
import post_gated  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
# a bias line is read this long before a gate edge and this long after it
BEFORE = 5e-9
AFTER = 30e-9
STOP = 28.5e-6
# periods after each reopening whose excess over the settled period is summed
EXCESS_PERIODS = 4


def variant(deck, capacitance):
    """The gated deck cut at STOP, writing vbn and vbp, with capacitance on each if it is not zero."""
    saves, count = re.subn(r"^save (.*)$", r"save \1 v(vbn) v(vbp)", deck, count=1, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError("the deck has no save line")
    writes, count = re.subn(r"^\.endc$", "wrdata bias.txt v(vbn) v(vbp)\n.endc", saves, count=1, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError("the deck has no .endc")
    cut, count = re.subn(r"^\.tran (\S+) \S+", rf".tran \1 {STOP:g}", writes, count=1, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError("the deck has no .tran line")
    if not capacitance:
        return cut
    return cut.replace(".tran ", f"cdecouple_n vbn 0 {capacitance:g}\ncdecouple_p vbp vdd {capacitance:g}\n.tran ", 1)


def kicks(time, value, moments):
    """Step of a bias line across each moment, from BEFORE ahead of it to AFTER past it."""
    time = np.asarray(time, dtype=float)
    if not len(moments) or min(moments) - BEFORE < time[0] or max(moments) + AFTER > time[-1]:
        raise MeasureError("a gate edge lies outside the run")
    return [float(np.interp(moment + AFTER, time, value) - np.interp(moment - BEFORE, time, value))
            for moment in moments]


def excess(edges, opens, settled, periods=EXCESS_PERIODS):
    """Time by which the first periods after each opening exceed as many settled periods."""
    found = []
    for start in opens:
        after = edges[edges > start]
        if len(after) < periods + 1:
            raise MeasureError(f"fewer than {periods + 1} clk edges after the opening at {start:g} s")
        found.append(float(after[periods] - after[0] - periods / settled))
    return found


def summary(folder):
    """Figures of the holds between the gates of a cut run."""
    level = read_values(folder / "run.log")["vdd_v"] / 2
    time, clock = read_wrdata(folder / "clk.txt", ["clk"])["clk"]
    gate_time, gate = read_wrdata(folder / "gate.txt", ["gate"])["gate"]
    opens = crossings(gate_time, gate, level, "rise")
    closes = crossings(gate_time, gate, level, "fall")
    opens, closes = opens[opens > post_gated.FREE_RUN_END], closes[closes > post_gated.FREE_RUN_END + 1e-6]
    # gates that close inside the cut run
    opens = opens[:len(closes)]
    if len(opens) < 2:
        raise MeasureError(f"{folder}: fewer than two gates")
    settled = frequency_within(time, clock, level, post_gated.FREE_RUN[0], post_gated.FREE_RUN_END,
                               post_gated.FREE_RUN[1])
    edges = crossings(time, clock, level, "rise")
    found = {"freq_mhz": settled / 1e6}
    losses = post_gated.hold_losses(edges, opens, closes, settled)
    found["loss_ns"] = 1e9 * float(np.mean(losses))
    found.update({f"loss_ns_{index}": loss * 1e9 for index, loss in enumerate(losses, start=1)})
    found["excess_ns"] = 1e9 * float(np.mean(excess(edges, opens[1:], settled)))
    bias = read_wrdata(folder / "bias.txt", ["vbn", "vbp"])
    for name, (bias_time, value) in bias.items():
        found[f"{name}_close_mv"] = 1e3 * float(np.mean(kicks(bias_time, value, closes[:-1])))
        found[f"{name}_open_mv"] = 1e3 * float(np.mean(kicks(bias_time, value, opens[1:])))
    return found


def finish(running, out):
    """Waits for the oldest run and drops it from running."""
    label, (process, log) = next(iter(running.items()))
    code = process.wait()
    log.close()
    del running[label]
    if code != 0:
        raise MeasureError(f"ngspice failed for {label}, see {out / label / 'run.log'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow_cold")
    parser.add_argument("--out", required=True)
    parser.add_argument("--base", help="a signoff sim run folder of the gated bench at the corner")
    parser.add_argument("--capacitance", type=float, default=3e-12)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    try:
        base = pathlib.Path(args.base).resolve() if args.base else out / "signoff" / "spec" / "gated" / args.corner
        if not args.base:
            subprocess.run(["signoff", "sim", "signoff/itd.toml", "gated", "--corner", args.corner, "--out",
                            str(out / "signoff")], cwd=ROOT, stdout=subprocess.DEVNULL)
        if not (base / "run.sp").exists():
            raise MeasureError(f"no gated deck in {base}")
        init = next(iter(base.parent.parent.parent.glob("spice/.spiceinit")), None) or base / ".spiceinit"
        deck = (base / "run.sp").read_text()
        labels = {"probed": 0.0, f"decoupled_{args.capacitance * 1e12:g}p": args.capacitance}
        running = {}
        for label, capacitance in labels.items():
            folder = out / label
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            (folder / "run.sp").write_text(variant(deck, capacitance))
            shutil.copy(base / "cells.spice", folder / "cells.spice")
            shutil.copy(init, folder / ".spiceinit")
            if len(running) >= args.jobs:
                finish(running, out)
            log = open(folder / "run.log", "w")
            running[label] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                               stderr=subprocess.STDOUT), log)
        while running:
            finish(running, out)
        print(f"Gated bench at {args.corner}, loss per hold as drawn and with vbn and vbp decoupled")
        for label in labels:
            found = summary(out / label)
            print(f"{label}: " + ", ".join(f"{name} {value:.4g}" for name, value in found.items()))
    except (MeasureError, OSError, subprocess.SubprocessError, StopIteration) as error:
        print(f"ring_loss: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
