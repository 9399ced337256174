"""Print the count of one tone period with channel A leading, from a signoff sim folder of the main bench."""

import pathlib
import sys

from measure import MeasureError, read_values


def count_from(folder):
    logs = sorted(pathlib.Path(folder).glob("spec/main/*/command.log"))
    if len(logs) != 1:
        raise MeasureError(f"expected one command.log of the main bench under {folder}, found {len(logs)}")
    values = read_values(logs[0])
    if "count_a_leads" not in values:
        raise MeasureError(f"{logs[0]} has no count_a_leads")
    return int(values["count_a_leads"])


if __name__ == "__main__":
    try:
        print(count_from(sys.argv[1]))
    except (IndexError, MeasureError) as error:
        print(f"typ_count: {error}", file=sys.stderr)
        sys.exit(1)
