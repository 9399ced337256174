"""Print the count of one tone period with channel A leading, from a signoff sim folder of the main bench.

With --itd=ITD --tone=TONE it prints instead how long that run will take.
"""

import argparse
import math
import pathlib
import sys

from main_run import SLOWER_MACHINE, estimate_minutes, ring_running, spice_number
from measure import MeasureError, read_values


def count_from(folder):
    logs = sorted(pathlib.Path(folder).glob("spec/main/*/command.log"))
    if len(logs) != 1:
        raise MeasureError(f"expected one command.log of the main bench under {folder}, found {len(logs)}")
    values = read_values(logs[0])
    if "count_a_leads" not in values:
        raise MeasureError(f"{logs[0]} has no count_a_leads")
    return int(values["count_a_leads"])


def estimate_line(itd_text, tone_text):
    itd, tone = spice_number(itd_text), spice_number(tone_text)
    running, stop = ring_running(itd, tone, 1)
    minutes = estimate_minutes(itd, tone)
    return (f"make typ: ITD={itd_text} F={tone_text} runs the ring {running * 1e6:.0f} us of {stop * 1e6:.0f} us, "
            f"about {math.ceil(minutes)} minutes on our 8-core machine with every core busy "
            f"({math.ceil(SLOWER_MACHINE * minutes)} on one 1.5 times slower)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?")
    # written --itd=-30u, so that a negative ITD is not taken for an option
    parser.add_argument("--itd")
    parser.add_argument("--tone")
    args = parser.parse_args()
    try:
        if args.folder and not (args.itd or args.tone):
            print(count_from(args.folder))
        elif args.itd and args.tone and not args.folder:
            print(estimate_line(args.itd, args.tone))
        else:
            raise MeasureError("give a signoff sim folder, or --itd=ITD and --tone=TONE")
    except MeasureError as error:
        print(f"typ_count: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
