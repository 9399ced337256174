"""Run the counter's review sequences in Icarus and print the number of failed cases."""

import os
import pathlib
import re
import subprocess
import sys

from logic_reset import icarus
from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests/cases/counter_cases.sv", ROOT / "rtl/itd_counter.sv"]


def parse(text):
    """Failure count from the bench's output, checked against its PASS and FAIL lines."""
    passes = len(re.findall(r"^PASS ", text, re.MULTILINE))
    fails = len(re.findall(r"^FAIL ", text, re.MULTILINE))
    totals = re.findall(r"^failures = (\d+)$", text, re.MULTILINE)
    if len(totals) != 1:
        raise MeasureError("the bench printed no single failure total")
    total = int(totals[0])
    if total != fails or passes + fails == 0:
        raise MeasureError(f"failure total {total} disagrees with {fails} FAIL and {passes} PASS lines")
    return total


def run(folder):
    return parse(icarus(folder, "counter_cases", SOURCES, 300))


if __name__ == "__main__":
    try:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/cases"))
        folder.mkdir(parents=True, exist_ok=True)
        print(f"failures = {run(folder)}")
    except (MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"counter_cases: {error}", file=sys.stderr)
        sys.exit(1)
