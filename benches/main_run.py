"""Main function: both channel orders and the gate-open reference, as three ngspice runs in parallel.

Each channel order needs its own ngspice process, because Icarus runs once in a process. Side
by side the three runs finish in 10 to 12 minutes a corner, where one deck holding every copy had
not finished after 20. `make typ` asks for channel A leading alone (--at orders=1).
"""

import math
import os
import pathlib
import re
import subprocess
import sys

from measure import (MeasureError, average, count_error, decode_count, frequency, print_figures,
                     read_values, read_wrdata)

ROOT = pathlib.Path(__file__).resolve().parent.parent
REFERENCE_START = 2e-6
REFERENCE_PERIODS = 20
RUNS = {"a_leads": ("main_order.sp", 1), "b_leads": ("main_order.sp", -1), "reference": ("main_reference.sp", 0)}
A_LEADS_ALONE = {"a_leads": RUNS["a_leads"]}
PROBES = ("v(xfront.tap)", "v(xfront.gate)", "v(clk)")
# The start-up window ends here, and a strobe waits at most this long after a window closes.
STARTUP_END = 5e-6
STROBE_WAIT = 10e-6
# The ring can run once the bias has settled after en rises at 0.1 us.
RING_START = 1.4e-6
# CPU time of one channel order's run at typical, one ngspice thread, with every core of our
# 8-core machine busy. The A-leads run at ITD=-30u and 5 kHz took 1336 s for 63.6 us of ring
# running (1770 timepoints a microsecond) and 153.4 us held (3 a microsecond). At ITD=-90u the
# same 1720 timepoints a microsecond of running cost 7004 s for 184 us, 38 s a microsecond,
# and the longer run sets the estimate.
START_CPU_S = 10.0
RUNNING_CPU_S_PER_US = 38.0
HELD_CPU_S_PER_US = 0.03
SLOWER_MACHINE = 1.5
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with an optional scale suffix (20u, 5k, 1.5meg)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)\s*", text)
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    for name in sorted(SUFFIXES, key=len, reverse=True):
        if suffix.startswith(name):
            return value * SUFFIXES[name]
    if suffix:
        raise MeasureError(f"unknown scale in {text!r}")
    return value


def placement(itd, tone, order):
    """Rising crossings of both tones and the strobe times of one channel order.

    A positive itd with order 1 has channel A leading. The leading tone rises |itd| before the
    start-up window ends, and each strobe sits in the gap after a rising window, at most
    STROBE_WAIT after it closes and never past the middle of the gap, so the counted period
    holds exactly one falling and one rising window for either sign.
    """
    if order not in (1, -1) or tone <= 0:
        raise MeasureError(f"no channel order {order} or tone {tone:g} Hz")
    period = 1 / tone
    lag = order * itd
    gap = period / 2 - abs(lag)
    if gap <= 2e-6:
        raise MeasureError(f"no room for strobes: itd {itd:g} s, tone {tone:g} Hz, order {order}")
    lead = STARTUP_END - abs(lag)
    first = STARTUP_END + min(STROBE_WAIT, gap / 2)
    return {
        "rise_a": lead + max(0.0, -lag),
        "rise_b": lead + max(0.0, lag),
        "first_strobe": first,
        "second_strobe": first + period,
        "stop": first + period + 2e-6,
    }


def ring_running(itd, tone, order):
    """Time that the ring runs in one channel order's run, and the run's length, in seconds.

    Every half period the comparators open one window of |itd|, starting at the leading tone's
    crossing. The ring runs inside them once the bias has settled.
    """
    place = placement(itd, tone, order)
    start, end = sorted((place["rise_a"], place["rise_b"]))
    half = 1 / (2 * tone)
    stop = place["stop"]
    running = 0.0
    for index in range(math.floor((RING_START - end) / half), math.ceil((stop - start) / half) + 1):
        running += max(0.0, min(end + index * half, stop) - max(start + index * half, RING_START))
    return running, stop


def estimate_minutes(itd, tone):
    """CPU minutes of one channel order's run, the same for both orders, which share their windows."""
    running, stop = ring_running(itd, tone, 1)
    return (START_CPU_S + 1e6 * (RUNNING_CPU_S_PER_US * running + HELD_CPU_S_PER_US * (stop - running))) / 60


def deck(template, header, netlist, kit_cells, parameters, probes=()):
    """The template's body behind the corner's header, the cells and the kit's standard cells.

    Probes are extra vectors saved and written to probe.txt, for runs that look inside the
    front end; the sign-off runs have none.
    """
    lines = template.read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    for name, value in parameters.items():
        body, count = re.subn(rf"(\.param\b[^\n]*\b{name}=)\S+", rf"\g<1>{value:g}", body, count=1)
        if count != 1:
            raise MeasureError(f"{template.name} has no .param {name}")
    if probes:
        vectors = " ".join(probes)
        body, saves = re.subn(r"^run$", f"save {vectors}\nrun", body, count=1, flags=re.MULTILINE)
        body, writes = re.subn(r"^\.endc$", f"wrdata probe.txt {vectors}\n.endc", body, count=1,
                               flags=re.MULTILINE)
        if saves != 1 or writes != 1:
            raise MeasureError(f"{template.name} has no run line or no .endc for the probes")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {kit_cells}", body, ""])


def simulate(folder, header, netlist, kit_cells, itd, tone, probes=(), runs=RUNS):
    # A stuck run fails well after the slowest machine would have finished it.
    limit = 60 * (20 + 3 * SLOWER_MACHINE * estimate_minutes(itd, tone))
    processes = {}
    for name, (template, order) in runs.items():
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        parameters = {"itd": itd, "tone": tone, **placement(itd, tone, order)} if order else {}
        (run / "run.sp").write_text(deck(ROOT / "benches" / template, header, netlist, kit_cells, parameters,
                                         probes if order else ()))
        log = open(run / "run.log", "w")
        processes[name] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                            stderr=subprocess.STDOUT), log)
    failed = []
    for name, (process, log) in processes.items():
        try:
            code = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            for other, _ in processes.values():
                other.kill()
            raise MeasureError(f"{folder / name} ran past {limit / 60:.0f} minutes")
        log.close()
        text = (folder / name / "run.log").read_text()
        if code != 0 or re.search(r"^\s*Error|fatal error|doAnalyses", text, re.IGNORECASE | re.MULTILINE):
            failed.append(name)
    if failed:
        raise MeasureError("ngspice failed in " + ", ".join(str(folder / name / "run.log") for name in failed))


def count_of(folder):
    values = read_values(folder / "run.log")
    needed = ["itd", "tone", "strobe", "vdd_v"] + [f"q{bit}" for bit in range(12)]
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasureError(f"{folder / 'run.log'} lacks " + " ".join(missing))
    count = decode_count([values[f"q{bit}"] for bit in range(11, -1, -1)], values["vdd_v"])
    return count, values


def supply_of(folder, values):
    """Current into the A-leads copy, iref included, over the counted period."""
    time, current = read_wrdata(folder / "a_leads" / "supply.txt", ["supply"])["supply"]
    supply = average(time, current, values["strobe"] - 1 / values["tone"], values["strobe"])
    if supply <= 0:
        raise MeasureError(f"supply current {supply:g} A has the wrong sign")
    return supply


def figures_a_leads(folder):
    """The A-leads run alone, for make typ: its count and supply current."""
    folder = pathlib.Path(folder)
    count_a, values = count_of(folder / "a_leads")
    return {"count_a_leads": count_a, "supply_ua": supply_of(folder, values) * 1e6}


def figures(folder):
    folder = pathlib.Path(folder)
    count_a, values = count_of(folder / "a_leads")
    count_b, _ = count_of(folder / "b_leads")

    reference = read_values(folder / "reference" / "run.log")
    if "vdd_v" not in reference:
        raise MeasureError("the reference run.log lacks vdd_v")
    clock = read_wrdata(folder / "reference" / "clk_reference.txt", ["clk"])["clk"]
    settled = frequency(*clock, reference["vdd_v"] / 2, REFERENCE_START, REFERENCE_PERIODS)

    supply = supply_of(folder, values)
    return {
        "count_a_leads": count_a,
        "count_b_leads": count_b,
        "freq_mhz": settled / 1e6,
        "count_error": count_error(count_a, count_b, settled, values["itd"]),
        "supply_ua": supply * 1e6,
    }


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        kit_cells = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        itd = spice_number(os.environ.get("SIGNOFF_ITD", "20u"))
        tone = spice_number(os.environ.get("SIGNOFF_TONE", "5k"))
        # --at probe=1 writes the ring tap, its gate and clk of both channel orders to probe.txt
        probes = PROBES if spice_number(os.environ.get("SIGNOFF_PROBE", "0")) else ()
        # --at orders=1 runs channel A leading alone, for make typ
        orders = spice_number(os.environ.get("SIGNOFF_ORDERS", "2"))
        if orders not in (1, 2):
            raise MeasureError(f"orders must be 1 or 2, not {orders:g}")
        runs = A_LEADS_ALONE if orders == 1 else RUNS
        simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], kit_cells, itd, tone, probes,
                 runs)
        print_figures(figures_a_leads(folder) if orders == 1 else figures(folder))
    except (KeyError, MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"main_run: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
