"""Gate resumption from every held state of the ring, with the buffer's current while it holds.

A first run gives the period, the tap crossings after 2 us, each node's crossing after a tap
crossing, and a few holds closed at unplaced phases. The full run then closes the gate 14 times,
each close at its state's place after the first tap crossing of its direction that follows the
previous reopening (see post_resume). Those crossings are not known before the run. The rounding
in a hold makes what follows a reopening depend only on the held state, so we predict each
crossing from the state held before it: the first node to move takes the resumption measured for
its edge, and the rest follow the free run's spacing. The unplaced holds mostly hold even states,
whose first node falls, so the rising edge may not be measured before the full run. Every odd
state, which holds over a narrow phase, therefore follows an even one, and an even state holds
over enough phase to take an error of a third of a stage delay. Once a state has been held, the
delay from its reopening to the next tap crossings is known exactly. A state that the full run
missed is held again in a shorter run, each after a state whose delay is known, and the figures
take one hold of each state.
"""

import os
import pathlib
import subprocess
import sys

from measure import MeasureError, crossings, frequency_within, print_figures
import post_resume

CODE = 12
OPEN = 1.3e-6
# Three periods from 1.8 us fit before 2.5 us down to 5.7 MHz, below the 6.2 MHz that the
# ring's own row admits at code 12.
PERIOD_START = 1.8e-6
PERIOD_COUNT = 3
PERIOD_END = 2.5e-6
HOLD = 1.0e-6
# unplaced holds of the first run, closed after these runs of the ring from each reopening
UNPLACED = [71e-9, 77e-9, 84e-9, 90e-9, 97e-9, 103e-9]
TAIL = 0.1e-6
# runs that place holds, at most
MAX_RUNS = 3
# stage delays by which a place moves away from a neighbouring state that it held
PLACE_STEP = 0.1
EDGE = 1e-9

DECK = """resume {tag}
.include {header}
.include {netlist}

vdd vdd 0 {supply}
* the buffer's own supply, for its current while the ring holds
vsup_buf vdd vdd_buf 0
ven en 0 pwl(0 0 100n 0 101n {supply})
iref vdd iref pwl(0 0 100n 0 101n 1u)
vtrim0 t0 0 {trim[0]}
vtrim1 t1 0 {trim[1]}
vtrim2 t2 0 {trim[2]}
vtrim3 t3 0 {trim[3]}
vtrim4 t4 0 {trim[4]}
vgate gate_src 0 pwl({gate})
xgate_drive gate_src 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2

xbias iref en t0 t1 t2 t3 t4 ib_a ib_b vbn vbp vdd 0 itd_bias
* comparator tails stand in as their input diodes
xdiode_a ib_a ib_a 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_b ib_b ib_b 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring gate en vbn vbp tap vdd 0 itd_ring
xbuf tap en vbn vbp clk vdd_buf 0 itd_buf
* clk drives the routed counter's clock-tree root
xload clk 0 0 vdd vdd clk_root sky130_fd_sc_hd__clkbuf_2

.control
set num_threads=1
save {saves}
tran 1n {stop:.6e} 0 50n
wrdata {tag}.txt {saves}
rusage time
quit
.endc
.end
"""

SAVES = ["v(gate)", "i(vsup_buf)"] + [f"v(xring.{node})" for node in post_resume.NODES[:-1]] + ["v(tap)"]


def gate_wave(supply, closes=(), opens=()):
    """PWL points of a gate opened at OPEN, then closed and reopened at the given mid-supply times."""
    points = [(0, 0), (OPEN - EDGE / 2, 0), (OPEN + EDGE / 2, supply)]
    for close, reopen in zip(closes, opens):
        points += [(close - EDGE / 2, supply), (close + EDGE / 2, 0), (reopen - EDGE / 2, 0),
                   (reopen + EDGE / 2, supply)]
    return " ".join(f"{time:.6e} {volts:g}" for time, volts in points)


def simulate(folder, tag, gate, stop, supply, header, netlist):
    trim = [supply * ((CODE >> bit) & 1) for bit in range(5)]
    deck = folder / f"{tag}.sp"
    deck.write_text(DECK.format(tag=tag, header=header, netlist=netlist, supply=supply,
                                trim=trim, gate=gate, saves=" ".join(SAVES), stop=stop))
    log = folder / f"{tag}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=3600)
    logged = log.read_text()
    if result.returncode != 0 or "Error" in logged or "error:" in logged:
        raise MeasureError(f"ngspice failed in {deck}, see {log}")
    return post_resume.read_run(folder / f"{tag}.txt")


def unplaced_holds():
    """Closes and reopenings of the first run's holds, from the end of the period read."""
    closes, opens = [], []
    for run in UNPLACED:
        closes.append(opens[-1] + run if opens else PERIOD_END)
        opens.append(closes[-1] + HOLD)
    return closes, opens


def free_run(data, level):
    """Period and the first rising tap crossing after REFERENCE_START."""
    time, tap = data["tap"]
    period = 1 / frequency_within(time, tap, level, PERIOD_START, PERIOD_END, PERIOD_COUNT)
    rises = crossings(time, tap, level, "rise")
    rises = rises[rises > post_resume.REFERENCE_START]
    if not len(rises):
        raise MeasureError(f"no rising tap crossing after {post_resume.REFERENCE_START:g} s")
    return period, rises[0]


def spacing(data, level, reference):
    """Time from the reference tap crossing to each node's next crossing, n1 to the tap."""
    found = []
    for node in post_resume.NODES:
        time, value = data[node]
        edges = [crossings(time, value, level, edge) for edge in ("rise", "fall")]
        later = sorted(t for group in edges for t in group if t > reference + EDGE / 10)
        if not later:
            raise MeasureError(f"{node} does not cross after the tap crossing at {reference:g} s")
        found.append(later[0] - reference)
    return found


class Timing:
    """What the ring does after a reopening, from the first run and every hold since."""

    def __init__(self, period, references, spacings, gate_delays):
        self.period = period
        self.stage = period / post_resume.STATES
        self.references = references
        self.spacings = spacings
        self.gate_delays = gate_delays
        self.samples = {"rise": [], "fall": []}
        self.seen = {}
        # halfway between the crossings of the last node switched and the next one
        self.places = {}
        for state in range(post_resume.STATES):
            crossed = [0.0] + spacings[post_resume.direction(state)]
            node = state % post_resume.STAGES
            self.places[state] = (crossed[node] + crossed[node + 1]) / 2 / self.stage

    def learn(self, records):
        """Delays, resumptions and places from the holds of a run.

        A hold that closed at its place but held a neighbouring state moves that place a tenth of
        a stage delay away from the neighbour, because an odd state's phase can be narrower than
        the place's distance to its edge.
        """
        for record in records:
            if record["held"] is None:
                continue
            if record["state"] is not None and record["offset"] is not None and \
                    abs(record["offset"] - record["place"]) < PLACE_STEP:
                if record["held"] == (record["state"] + 1) % post_resume.STATES:
                    self.places[record["state"]] -= PLACE_STEP
                elif record["held"] == (record["state"] - 1) % post_resume.STATES:
                    self.places[record["state"]] += PLACE_STEP
            for edge, delay in record["following"].items():
                if delay is not None:
                    self.seen[(record["held"], edge)] = delay
            node, edge = post_resume.mover(record["held"])
            if (record["first_node"], record["first_edge"]) == (node, edge):
                self.samples[edge].append((node == "tap", record["resume"]))

    def resumption(self, edge, tap=False):
        """Mean resumption of a first node of an edge, the tap's apart where measured.

        An edge not measured yet takes the other edge's.
        """
        if not any(self.samples.values()):
            raise MeasureError("no hold has held a ring state")
        found = self.samples[edge] or self.samples["fall" if edge == "rise" else "rise"]
        alike = [delay for is_tap, delay in found if is_tap == tap] or [delay for _, delay in found]
        return sum(alike) / len(alike)

    def following(self, state, edge):
        """Reopening of a state to the first tap crossing of an edge after it.

        A state not held yet is taken from a held one of the same direction whose first node
        moves the same way, with the free run's spacing between the two first nodes, and failing
        that from the resumption and the free run's spacing alone.
        """
        if (state, edge) in self.seen:
            return self.seen[(state, edge)]
        kind = post_resume.direction(state)
        offsets = self.spacings[kind]
        node = state % post_resume.STAGES
        moving, moving_edge = post_resume.mover(state)
        alike = sorted(other for other, other_edge in self.seen if other_edge == edge and other != state
                       and post_resume.direction(other) == kind and other % 2 == state % 2
                       and post_resume.mover(other)[0] != "tap" and moving != "tap")
        if alike:
            other = min(alike, key=lambda other: abs(other - state))
            return self.seen[(other, edge)] + offsets[other % post_resume.STAGES] - offsets[node]
        first = self.resumption(moving_edge, moving == "tap") + offsets[-1] - offsets[node]
        if edge != kind:
            return first
        return first + self.spacings["fall" if kind == "rise" else "rise"][-1]

    def plan(self, states):
        """Gate source times of the closes and reopenings that hold the states in turn."""
        closes, opens = [], []
        for index, state in enumerate(states):
            edge = post_resume.direction(state)
            if index:
                reopen = opens[-1] + self.gate_delays["rise"]
                reference = reopen + self.following(states[index - 1], edge)
            else:
                reference = self.references[edge]
            closes.append(reference + self.places[state] * self.stage - self.gate_delays["fall"])
            opens.append(closes[-1] + HOLD)
        return closes, opens

    def repair(self, missing):
        """States to hold so that each missing one follows a state whose delay to it is known.

        Even states go first where there is a choice, because they hold over the wider phase. With
        more than half the states missing, the whole order costs less.
        """
        if 2 * len(missing) > len(post_resume.ORDER):
            return post_resume.ORDER
        states = []
        for state in missing:
            edge = post_resume.direction(state)
            known = sorted((before % 2, before) for before, after in self.seen if after == edge)
            if known:
                before = known[0][1]
            else:
                before = post_resume.ORDER[post_resume.ORDER.index(state) - 1]
            states += [before, state]
        return states


def first_run(data, level, closes, opens):
    """Timing of the ring from the first run, and its unplaced holds."""
    period, reference = free_run(data, level)
    time, tap = data["tap"]
    falls = crossings(time, tap, level, "fall")
    first_fall = falls[falls > post_resume.REFERENCE_START]
    falls = falls[falls > reference]
    if not len(falls) or not len(first_fall):
        raise MeasureError("no falling tap crossing after the reference")
    references = {"rise": reference, "fall": first_fall[0]}
    spacings = {"rise": spacing(data, level, reference), "fall": spacing(data, level, falls[0])}
    records = post_resume.holds(data, level, period, order=None)
    if len(records) != len(closes):
        raise MeasureError(f"expected {len(closes)} unplaced holds, found {len(records)}")
    pins_close, pins_open = post_resume.gate_edges(data, level, len(closes))
    delays = {"fall": sum(pins_close - closes) / len(closes), "rise": sum(pins_open - opens) / len(opens)}
    timing = Timing(period, references, spacings, delays)
    timing.learn(records)
    if not any(timing.samples.values()):
        raise MeasureError("no unplaced hold held a ring state")
    return timing, records


def run(folder, supply, header, netlist):
    level = supply / 2
    unplaced = unplaced_holds()
    data = simulate(folder, "first", gate_wave(supply, *unplaced), unplaced[1][-1] + TAIL, supply, header,
                    netlist)
    timing, _ = first_run(data, level, *unplaced)
    states = post_resume.ORDER
    held = {}
    for attempt in range(1, MAX_RUNS + 1):
        closes, opens = timing.plan(states)
        data = simulate(folder, f"holds_{attempt}", gate_wave(supply, closes, opens), opens[-1] + TAIL, supply,
                        header, netlist)
        records = post_resume.holds(data, level, timing.period, order=states, places=timing.places)
        timing.learn(records)
        for record in records:
            if post_resume.placed(record):
                held.setdefault(record["state"], dict(record, run=attempt))
        missing = [state for state in post_resume.ORDER if state not in held]
        print(f"run {attempt}: {len(records)} holds, states still missing: {' '.join(map(str, missing)) or 'none'}")
        if not missing:
            break
        states = timing.repair(missing)
    records = [held[state] for state in sorted(held)]
    for line in post_resume.describe(records):
        print(line)
    found = post_resume.figures(records)
    found["freq_mhz"] = 1 / timing.period / 1e6
    found["runs"] = attempt
    return found


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
        print_figures(run(folder, supply, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    except (KeyError, ValueError, MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"resume: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
