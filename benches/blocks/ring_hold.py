"""Long hold of itd_ring with its bias and buffer, closed just past a rising and a falling tap crossing."""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import MeasureError, crossings, print_figures, read_wrdata  # noqa: E402

CODE = 12
OPEN = 1.0e-6
SETTLE = 2.5e-6
LAG = 3e-9
HOLD = 5e-3
AFTER = 0.6e-6
# clk edges this long after the close are drift, not the held tap being rounded
LATE = 2e-6
STAGES = 7

DECK = """ring_hold {tag}
.include {header}
.include {netlist}
.include {kit_cells}

vdd vdd 0 {supply}
ven en 0 pwl(0 0 100n 0 101n {supply})
vtrim0 t0 0 {trim[0]}
vtrim1 t1 0 {trim[1]}
vtrim2 t2 0 {trim[2]}
vtrim3 t3 0 {trim[3]}
vtrim4 t4 0 {trim[4]}
{copies}
.control
set num_threads=1
save {saves}
tran 1n {stop:.6e} 0 50n
wrdata {tag}.txt {saves}
quit
.endc
.end
"""

COPY = """
* copy {name}
iref_{name} vdd iref_{name} pwl(0 0 100n 0 101n 1u)
vgate_{name} gate_{name}_src 0 pwl({gate})
xgate_{name} gate_{name}_src 0 0 vdd vdd gate_{name} sky130_fd_sc_hd__buf_2
xbias_{name} iref_{name} en t0 t1 t2 t3 t4 ib_a_{name} ib_b_{name} vbn_{name} vbp_{name} vdd 0 itd_bias
xdiode_a_{name} ib_a_{name} ib_a_{name} 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_b_{name} ib_b_{name} ib_b_{name} 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring_{name} gate_{name} en vbn_{name} vbp_{name} tap_{name} vdd 0 itd_ring
xbuf_{name} tap_{name} en vbn_{name} vbp_{name} clk_{name} vdd 0 itd_buf
xload_{name} clk_{name} 0 vdd 0 0 vdd vdd q_{name} sky130_fd_sc_hd__dfrtp_1
"""


def gate_wave(supply, close=None, reopen=None):
    """PWL points of a gate opened at OPEN and, if given, closed and reopened."""
    points = [(0, 0), (OPEN, 0), (OPEN + 1e-9, supply)]
    if close is not None:
        points += [(close, supply), (close + 1e-9, 0), (reopen, 0), (reopen + 1e-9, supply)]
    return " ".join(f"{time:.6e} {volts:g}" for time, volts in points)


def simulate(folder, tag, copies, stop, supply, header, netlist, kit_cells):
    """One ngspice run of the named copies; returns {copy: {signal: (time, value)}}."""
    trim = [supply * ((CODE >> bit) & 1) for bit in range(5)]
    text = "".join(COPY.format(name=name, gate=gate) for name, gate in copies.items())
    names = [f"{signal}_{name}" for name in copies for signal in ("gate", "tap", "clk")]
    deck = folder / f"{tag}.sp"
    deck.write_text(DECK.format(tag=tag, header=header, netlist=netlist, kit_cells=kit_cells, supply=supply,
                                trim=trim, copies=text, saves=" ".join(f"v({n})" for n in names), stop=stop))
    log = folder / f"{tag}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=3600)
    logged = log.read_text()
    if result.returncode != 0 or "Error" in logged or "error:" in logged:
        raise MeasureError(f"ngspice failed in {deck}, see {log}")
    data = read_wrdata(folder / f"{tag}.txt", names)
    return {name: {signal: data[f"{signal}_{name}"] for signal in ("gate", "tap", "clk")} for name in copies}


def free_run(tap, level):
    """First rising, falling and next rising tap crossing after SETTLE."""
    rises = crossings(*tap, level, "rise")
    rises = rises[rises > SETTLE]
    if len(rises) < 2:
        raise MeasureError(f"free run: {len(rises)} rising tap crossings after {SETTLE:g} s, 2 needed")
    falls = crossings(*tap, level, "fall")
    falls = falls[falls > rises[0]]
    if not len(falls) or falls[0] > rises[1]:
        raise MeasureError("free run: no falling tap crossing inside the first period")
    return rises[0], falls[0], rises[1]


def held(copy, edge, gap, period, level):
    """Figures of one held copy closed just past a tap crossing of the given edge."""
    closes = crossings(*copy["gate"], level, "fall")
    if len(closes) != 1:
        raise MeasureError(f"{edge} copy: expected one gate close, found {len(closes)}")
    close = closes[0]
    reopens = crossings(*copy["gate"], level, "rise")
    reopens = reopens[reopens > close]
    if len(reopens) != 1:
        raise MeasureError(f"{edge} copy: expected one gate reopening, found {len(reopens)}")
    reopen = reopens[0]

    before = crossings(*copy["tap"], level, edge)
    before = before[before < close]
    other = "fall" if edge == "rise" else "rise"
    after = crossings(*copy["tap"], level, other)
    after = after[after > reopen]
    if not len(before) or not len(after):
        raise MeasureError(f"{edge} copy: no tap crossing on both sides of the hold")
    run = (close - before[-1]) + (after[0] - reopen)

    edges = [t for kind in ("rise", "fall") for t in crossings(*copy["clk"], level, kind) if close < t < reopen]
    return {
        f"run_ns_{edge}": run * 1e9,
        f"phase_error_stages_{edge}": (run - gap) / (period / (2 * STAGES)),
        f"hold_edges_{edge}": len(edges),
        f"last_edge_ns_{edge}": (max(edges) - close) * 1e9 if edges else 0.0,
        f"late_edges_{edge}": sum(1 for t in edges if t > close + LATE),
    }


def figures(free, rise_copy, fall_copy, level):
    """Figures of the hold bench from the free run and the two held copies."""
    t_rise, t_fall, t_next = free_run(free["tap"], level)
    period, half = t_next - t_rise, t_fall - t_rise
    found = {"period_ns": period * 1e9, "half_ns": half * 1e9}
    found.update(held(rise_copy, "rise", half, period, level))
    found.update(held(fall_copy, "fall", period - half, period, level))
    found["phase_error_stages"] = max(abs(found["phase_error_stages_rise"]), abs(found["phase_error_stages_fall"]))
    found["late_edges"] = found["late_edges_rise"] + found["late_edges_fall"]
    return found


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        kit_cells = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        level = supply / 2
        run = dict(supply=supply, header=header, netlist=netlist, kit_cells=kit_cells)

        # free run for the tap crossings
        free = simulate(folder, "free", {"free": gate_wave(supply)}, SETTLE + 0.5e-6, **run)["free"]
        t_rise, t_fall, _ = free_run(free["tap"], level)

        # Both copies are closed LAG past their crossing. Each has its own bias, so the two
        # rings run exactly as the free one did up to their close.
        closes = {"rise": t_rise + LAG, "fall": t_fall + LAG}
        copies = {name: gate_wave(supply, close, close + HOLD) for name, close in closes.items()}
        stop = max(closes.values()) + HOLD + AFTER
        copied = simulate(folder, "hold", copies, stop, **run)
        print_figures(figures(free, copied["rise"], copied["fall"], level))
    except (KeyError, ValueError, OSError, MeasureError, subprocess.SubprocessError) as error:
        print(f"ring_hold: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
