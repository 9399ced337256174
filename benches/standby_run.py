"""Standby current of the front end and of the routed counter, from two ngspice runs at one corner."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FRONT_END_DECK = ROOT / "benches/standby.sp"
COUNTER_NETLIST = ROOT / "build/flow/itd_counter.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# levels of the counter's inputs from the front-end run, by the counter's port names
INPUT_LEVELS = {"clk": "clk_v", "idle": "idle_v", "cmp_a": "cmp_a_v", "cmp_b": "cmp_b_v",
                "window_d": "window_d_v"}
FRONT_END_FIGURES = ["front_end_na", "vdd_v", "ring_mhz"] + list(INPUT_LEVELS.values()) + [
    f"rail_mv_{node}" for node in ("n1", "n2", "n3", "n4", "n5", "n6", "out")]
COUNTER_FIGURES = ["counter_na", "outputs_v"]
FRONT_END_MINUTES = 20
COUNTER_MINUTES = 5
FAILED = re.compile(r"^\s*Error|fatal error|doAnalyses|simulation\(s\) aborted|failed!", re.IGNORECASE | re.MULTILINE)

# The routed counter inside the front-end deck had not finished after 30 minutes a corner, so it
# runs alone in a short static deck, with its own ammeter and its inputs held at the levels that
# the front-end run shows after en drops.
COUNTER_DECK = """standby: supply current of the routed counter held as the front end leaves it
.include {header}
.include {netlist}
.include {kit_cells}
.include {counter}
.option noinit

vdd vdd 0 {{vdd}}
vsup vdd vdd_counter 0

* Reset is held through the operating point and released at 0.5 us, so every flop starts decided.
vrst rst_n 0 pwl(0 0 500n 0 510n {{vdd}})
vstrobe strobe 0 0
{sources}
xcounter clk rst_n strobe cmp_a cmp_b window_d idle q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ overflow halt vdd_counter 0 itd_counter

* The current settles within 0.1 percent by 1 us, so the step may grow to 250 ns.
.tran 250n 4u 0 250n

.control
set num_threads=1
save i(vsup) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(overflow) v(halt)
run
meas tran counter_a avg i(vsup) from=2u to=4u
let counter_na = counter_a * 1e9
echo "counter_na = $&counter_na"

* after reset every output is low, halt too, which the front-end run ties low
let outputs = v(q11) + v(q10) + v(q9) + v(q8) + v(q7) + v(q6) + v(q5) + v(q4) + v(q3) + v(q2) + v(q1) + v(q0)
let outputs = outputs + v(overflow) + v(halt)
meas tran outputs_sum find outputs at=4u
echo "outputs_v = $&outputs_sum"
rusage time
.endc
.end
"""


class StandbyError(Exception):
    pass


def read_figures(text, names, source):
    """The last 'name = number' line of each name; a missing or unreadable figure fails."""
    found = {}
    for name in names:
        matches = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)", text, re.MULTILINE)
        if not matches:
            raise StandbyError(f"{source} prints no {name}")
        try:
            value = float(matches[-1])
        except ValueError:
            raise StandbyError(f"{source}: unreadable {name} = {matches[-1]}") from None
        if not math.isfinite(value):
            raise StandbyError(f"{source}: {name} = {matches[-1]}")
        found[name] = value
    return found


def check_log(text, source):
    if FAILED.search(text):
        raise StandbyError(f"ngspice failed, see {source}")


def figures(front_end, counter):
    """Figures of both runs and their total current; currents into the supply are positive."""
    for name, value in (("front_end_na", front_end["front_end_na"]), ("counter_na", counter["counter_na"])):
        if value <= 0:
            raise StandbyError(f"{name} = {value:g}: current out of the supply")
    if counter["outputs_v"] > front_end["vdd_v"] / 2:
        raise StandbyError(f"a counter output is high after reset (outputs sum to {counter['outputs_v']:g} V)")
    values = {"front_end_na": front_end["front_end_na"], "counter_na": counter["counter_na"],
              "supply_na": front_end["front_end_na"] + counter["counter_na"]}
    values.update({name: value for name, value in front_end.items() if name not in values})
    return values


def counter_sources(levels):
    return "\n".join(f"v{port} {port} 0 {levels[name]:.6g}" for port, name in INPUT_LEVELS.items())


def simulate(folder, deck, minutes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    log = folder / "run.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise StandbyError(f"{log} ran past {minutes} minutes") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise StandbyError(f"ngspice exited with {result.returncode}, see {log}")
    check_log(text, log)
    return text


def front_end_deck(header, netlist, kit_cells):
    lines = FRONT_END_DECK.read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    # The listed cells come first: ngspice keeps the first definition of a subcircuit, so the
    # kit cells in the netlist keep their layout and the kit's SPICE adds only the others.
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {kit_cells}", body, ""])


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        kit_cells = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_CELLS
        if not COUNTER_NETLIST.exists():
            raise StandbyError(f"no {COUNTER_NETLIST}, which make writes from the routed counter")

        text = simulate(folder / "front_end", front_end_deck(header, netlist, kit_cells), FRONT_END_MINUTES)
        front_end = read_figures(text, FRONT_END_FIGURES, folder / "front_end/run.log")

        deck = COUNTER_DECK.format(header=header, netlist=netlist, kit_cells=kit_cells, counter=COUNTER_NETLIST,
                                   sources=counter_sources(front_end))
        text = simulate(folder / "counter", deck, COUNTER_MINUTES)
        counter = read_figures(text, COUNTER_FIGURES, folder / "counter/run.log")

        for name, value in figures(front_end, counter).items():
            print(f"{name} = {value:.6g}")
    except (KeyError, StandbyError, OSError) as error:
        print(f"standby_run: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
