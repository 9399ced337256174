"""Runs behind the datasheet's curves: the trim law, drift at the trimmed code, and the model's count."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import model_run
from measure import MeasureError, print_figures
from trim_search import MAX_RUNS, TRIM_TEMP, TRIM_VDD, best_code, next_codes, refine, search, session

SWEEP_CODES = [0, 4, 8, 12, 16, 20, 24, 28, 31]
SUPPLIES = [1.62, 1.8, 1.98]
TEMPERATURES = [-20.0, 27.0, 85.0]
# (tone in Hz, ITDs in seconds); at 1 kHz the counter saturates beyond about 128 us
COUNT_SWEEPS = [
    (5e3, [step * 5e-6 for step in range(-19, 20)]),
    (1e3, [step * 20e-6 for step in range(-24, 25)]),
]
EVENT = re.compile(r"^event (\d+) itd_ns = (\S+) count = (-?\d+) overflow = ([01])$")


def point_name(supply, temp):
    """Figure name of one drift point, 1.62 V and -20 C giving point_1620mv_m20c_mhz."""
    sign = "m" if temp < 0 else ""
    return f"point_{round(supply * 1000)}mv_{sign}{abs(round(temp))}c_mhz"


def count_name(tone, itd):
    """Figure name of one model event, 5 kHz and -95 us giving count_5khz_m95us."""
    sign = "m" if itd < 0 else ""
    return f"count_{round(tone / 1000)}khz_{sign}{abs(round(itd * 1e6))}us"


def trim_curve(folder, header, netlist):
    """Sweep codes in one session at 1.8 V and 27 C, then the bracket around 8.00 MHz."""
    runs = [(f"code_{code}", code, TRIM_VDD, TRIM_TEMP) for code in SWEEP_CODES]
    found = session(folder, "sweep", runs, header, netlist)
    measured = {code: found[f"code_{code}"] for code in SWEEP_CODES}
    measured = refine(folder, header, netlist, measured, next_codes(measured), "bracket",
                      len(SWEEP_CODES) + MAX_RUNS)

    best = best_code(measured)
    figures = {f"code_{code}_mhz": measured[code] / 1e6 for code in sorted(measured)}
    figures.update({"best_code": best, "best_mhz": measured[best] / 1e6})
    return figures


def drift_curve(folder, header, netlist):
    """The trim search of the drift row, then every other supply and temperature at its code in one session."""
    trimmed = search(folder, header, netlist)
    code = trimmed["code"]
    runs = [(point_name(supply, temp)[:-4], code, supply, temp) for supply in SUPPLIES for temp in TEMPERATURES
            if (supply, temp) != (TRIM_VDD, TRIM_TEMP)]
    found = session(folder, "grid", runs, header, netlist)
    figures = {"best_code": code, "trimmed_mhz": trimmed["freq_mhz"]}
    figures.update({f"{label}_mhz": value / 1e6 for label, value in found.items()})
    return figures


def parse_events(text, itds):
    """Counts and overflow flags of the model's events, which must match the ITDs asked for."""
    events = []
    total = None
    for line in text.splitlines():
        if line.startswith("event "):
            match = EVENT.match(line.strip())
            if not match or int(match.group(1)) != len(events):
                raise MeasureError(f"unreadable event line {line!r}")
            if len(events) >= len(itds) or abs(float(match.group(2)) - itds[len(events)] * 1e9) > 1e-3:
                raise MeasureError(f"event {len(events)} is not the ITD asked for: {line!r}")
            events.append((int(match.group(3)), match.group(4) == "1"))
        elif line.startswith("events = "):
            total = int(line.split("=")[1])
    if total != len(itds) or len(events) != len(itds):
        raise MeasureError(f"the model counted {len(events)} events of {len(itds)}")
    return events


def count_curve(folder):
    """Model counts over both sweeps; a saturated count is kept and flagged."""
    program = model_run.compile_model(folder)
    figures = {}
    for tone, itds in COUNT_SWEEPS:
        name = f"events_{round(tone / 1000)}khz"
        events = folder / f"{name}.txt"
        events.write_text("".join(model_run.event_line(itd, tone) for itd in itds))
        result = subprocess.run(["vvp", "-n", str(program), f"+events={events}"], cwd=folder, capture_output=True,
                                text=True, timeout=60 * model_run.MODEL_MINUTES)
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"the model run failed with code {result.returncode}")
        for itd, (count, overflow) in zip(itds, parse_events(result.stdout, itds)):
            figures[count_name(tone, itd)] = count
            figures[count_name(tone, itd).replace("count_", "overflow_")] = int(overflow)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", choices=["trim", "drift", "count"])
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        if args.curve == "count":
            figures = count_curve(folder)
        else:
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            run = trim_curve if args.curve == "trim" else drift_curve
            figures = run(folder, header, netlist)
        print_figures(figures)
    except (KeyError, ValueError, OSError, MeasureError, subprocess.SubprocessError) as error:
        print(f"curves_run: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
