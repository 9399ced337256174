"""Simulation time of every bench of a signoff run, summed from the ngspice logs under its spec folder.

Every deck ends its control section with `rusage time`, which prints how long that ngspice run's
analyses took. ngspice times them by the clock, not by CPU, so on a machine running more
one-thread simulations than it has cores a bench's figure runs high by the load. Each bench's
share of the total is a fair split of the CPU time that CI prints at the end. Benches with no
ngspice run (Icarus, the flow) are listed without a figure.
"""

import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


class CpuError(Exception):
    pass


def run_seconds(text, name):
    """Seconds of every analysis in one log; a garbled figure fails."""
    seconds = []
    for match in ANALYSIS.finditer(text):
        try:
            value = float(match.group(1))
        except ValueError as error:
            raise CpuError(f"{name}: unreadable analysis time {match.group(1)!r}") from error
        if not value >= 0:
            raise CpuError(f"{name}: analysis time {value} is not a time")
        seconds.append(value)
    return seconds


def by_bench(spec):
    """{bench: (ngspice runs, CPU seconds)} for every bench folder under spec."""
    spec = pathlib.Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise CpuError(f"no bench folders under {spec}")
    found = {}
    for bench in benches:
        seconds = []
        for log in sorted(bench.rglob("*.log")):
            seconds += run_seconds(log.read_text(errors="replace"), str(log))
        found[bench.name] = (len(seconds), sum(seconds))
    return found


def report(found):
    total = sum(seconds for _, seconds in found.values())
    lines = []
    for bench, (runs, seconds) in sorted(found.items(), key=lambda item: -item[1][1]):
        if runs:
            share = 100 * seconds / total if total else 0.0
            lines.append(f"{bench:<10} {runs:4d} runs {seconds / 60:8.1f} minutes {share:5.1f} %")
        else:
            lines.append(f"{bench:<10}    no ngspice run")
    lines.append(f"{'all':<10}           {total / 60:8.1f} minutes of one-thread ngspice analyses")
    return lines


if __name__ == "__main__":
    try:
        for folder in sys.argv[1:]:
            print(f"simulation time by bench, {folder}")
            for line in report(by_bench(pathlib.Path(folder) / "spec")):
                print("  " + line)
    except (CpuError, OSError) as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        sys.exit(1)
