"""Run the counter's review sequences in Icarus and print the number of failed cases."""

import os
import pathlib
import re
import subprocess
import sys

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
    binary = folder / "counter_cases.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in SOURCES],
                   check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    (folder / "counter_cases.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode}")
    return parse(result.stdout)


if __name__ == "__main__":
    try:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/cases"))
        folder.mkdir(parents=True, exist_ok=True)
        print(f"failures = {run(folder)}")
    except (MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"counter_cases: {error}", file=sys.stderr)
        sys.exit(1)
