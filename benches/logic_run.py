"""Run the counter's reset test and the logic testbench around the model in Icarus."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import logic_reset
from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/cases/logic_bench.sv"
MODEL = ROOT / "model/itd_frontend_model.sv"
COUNTER = ROOT / "rtl/itd_counter.sv"

CASE = re.compile(r"^(PASS|FAIL) ([^:]+): \S.*$")
DECLARED = re.compile(r"^cases = (\d+)$")
TOTAL = re.compile(r"^failures = (\d+)$")


def parse(text):
    """Failed cases from the bench's output, checked against the cases it declares."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError("the logic bench printed no results")
    declared = DECLARED.match(lines[0])
    total = TOTAL.match(lines[-1])
    if not declared:
        raise MeasureError(f"the logic bench began with {lines[0]!r}, not its number of cases")
    if not total:
        raise MeasureError(f"the logic bench ended with {lines[-1]!r}, not its failure total")

    names = []
    failed = 0
    for line in lines[1:-1]:
        case = CASE.match(line)
        if not case:
            raise MeasureError(f"unparsed line from the logic bench: {line!r}")
        names.append(case[2])
        failed += case[1] == "FAIL"

    if len(names) != int(declared[1]):
        raise MeasureError(f"the logic bench declared {declared[1]} cases and reported {len(names)}")
    if len(set(names)) != len(names):
        raise MeasureError("the logic bench reported a case twice")
    if int(total[1]) != failed:
        raise MeasureError(f"failures = {total[1]} disagrees with {failed} FAIL lines")
    return failed


def run(folder, counter=COUNTER, model=MODEL, bench=BENCH):
    return parse(logic_reset.icarus(folder, "logic_bench", [bench, model, counter], 600))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--counter", type=pathlib.Path, default=COUNTER)
    parser.add_argument("--model", type=pathlib.Path, default=MODEL)
    parser.add_argument("--bench", type=pathlib.Path, default=BENCH)
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    status = 0

    # Each figure is printed when its own test ran, and either test failing to run fails the command.
    try:
        folder.mkdir(parents=True, exist_ok=True)
        print(f"unknown_outputs = {logic_reset.run(folder, args.counter)}")
    except (MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"logic: reset test: {error}", file=sys.stderr)
        status = 1
    try:
        print(f"failures = {run(folder, args.counter, args.model, args.bench)}")
    except (MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"logic: logic bench: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
