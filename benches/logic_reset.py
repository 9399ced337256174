"""Reset the counter in Icarus and print how many of its output bits stay unknown."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/cases/reset_check.sv"
COUNTER = ROOT / "rtl/itd_counter.sv"
STATES = 33


def parse(text):
    """Unknown output bits from the bench's output, checked against its own lines."""
    states = re.findall(r"^state \d+: count [01xz]{12} overflow [01xz] halt [01xz]$", text,
                        re.MULTILINE | re.IGNORECASE)
    if len(states) != STATES:
        raise MeasureError(f"the bench reported {len(states)} reset states, not {STATES}")
    named = re.findall(r"^UNKNOWN (count\[\d+\]|overflow|halt)$", text, re.MULTILINE)
    totals = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(totals) != 1:
        raise MeasureError("the bench printed no single unknown_outputs line")
    total = int(totals[0])
    if total != len(named) or len(set(named)) != len(named):
        raise MeasureError(f"unknown_outputs = {total} disagrees with {len(named)} UNKNOWN lines")
    return total


def icarus(folder, name, sources, timeout):
    """Output of the sources compiled and run in Icarus, kept in folder/name.log as well."""
    binary = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources],
                   check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode}")
    return result.stdout


def run(folder, counter=COUNTER):
    return parse(icarus(folder, "reset_check", [BENCH, counter], 120))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--counter", type=pathlib.Path, default=COUNTER)
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
        folder.mkdir(parents=True, exist_ok=True)
        print(f"unknown_outputs = {run(folder, args.counter)}")
    except (MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
