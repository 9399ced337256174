"""Loss of ring time per hold against the phase at which the gate closes.

The ring runs free from 1 to 4 us for its settled frequency, then is held for 1 us after runs
whose lengths step through a period by the golden ratio, so the closes spread over the phase.
Each hold's loss is read as in the gated testbench: the clk edge-to-edge time across it, less
the hold and a settled period. The phase is the time from the last clk edge before the close, in
periods.
"""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import MeasureError, crossings, frequency_within, print_figures, read_wrdata  # noqa: E402

CODE = 12
OPEN = 1.0e-6
FREE = (1.5e-6, 4.0e-6)
HOLD = 1.0e-6
HOLDS = 40
# shortest run between holds, in nominal 8 MHz periods, so an edge always falls inside
RUN_PERIODS = 2
NOMINAL = 125e-9
BINS = 7

DECK = """hold_phase
.include {header}
.include {netlist}
.include {kit_cells}

vdd vdd 0 {supply}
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
xdiode_a ib_a ib_a 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_b ib_b ib_b 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring gate en vbn vbp tap vdd 0 itd_ring
xbuf tap en vbn vbp clk vdd 0 itd_buf
xload clk 0 vdd 0 0 vdd vdd q_load sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
save v(gate) v(clk)
tran 1n {stop:.6e} 0 50n
wrdata phase.txt v(gate) v(clk)
quit
.endc
.end
"""


def schedule():
    """Closes and reopenings of the holds."""
    closes, opens = [], []
    start = FREE[1]
    golden = (math.sqrt(5) - 1) / 2
    for index in range(HOLDS):
        close = start + (RUN_PERIODS + (index * golden) % 1) * NOMINAL
        closes.append(close)
        opens.append(close + HOLD)
        start = opens[-1]
    return closes, opens


def gate_wave(supply, closes, opens):
    points = [(0, 0), (OPEN, 0), (OPEN + 1e-9, supply)]
    for close, reopen in zip(closes, opens):
        points += [(close - 0.5e-9, supply), (close + 0.5e-9, 0), (reopen - 0.5e-9, 0), (reopen + 0.5e-9, supply)]
    return " ".join(f"{time:.6e} {volts:g}" for time, volts in points)


def figures(time, clock, gate_time, gate, level):
    settled = frequency_within(time, clock, level, FREE[0], FREE[1], 10)
    closes = crossings(gate_time, gate, level, "fall")
    opens = crossings(gate_time, gate, level, "rise")[1:]
    edges = crossings(time, clock, level, "rise")
    phases, losses = [], []
    for close, reopen in zip(closes, opens):
        before = edges[edges < close]
        held = edges[edges < reopen]
        after = edges[edges > reopen]
        if not len(before) or not len(after):
            raise MeasureError(f"no clk edge on both sides of the hold at {close:g} s")
        phases.append((close - before[-1]) * settled)
        losses.append((after[0] - held[-1]) - (reopen - close) - 1 / settled)
    phases, losses = np.array(phases), 1e9 * np.array(losses)
    found = {"freq_mhz": settled / 1e6, "loss_ns": float(np.mean(losses)), "loss_min_ns": float(np.min(losses)),
             "loss_max_ns": float(np.max(losses)), "loss_rms_ns": float(np.sqrt(np.mean(losses ** 2)))}
    for index in range(BINS):
        inside = (phases >= index / BINS) & (phases < (index + 1) / BINS)
        if np.any(inside):
            found[f"loss_ns_bin{index}"] = float(np.mean(losses[inside]))
    return found, phases, losses


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
        kit_cells = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        closes, opens = schedule()
        trim = [supply * ((CODE >> bit) & 1) for bit in range(5)]
        (folder / "phase.sp").write_text(DECK.format(
            header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], kit_cells=kit_cells,
            supply=supply, trim=trim, gate=gate_wave(supply, closes, opens), stop=opens[-1] + 0.5e-6))
        with open(folder / "phase.log", "w") as handle:
            result = subprocess.run(["ngspice", "-b", "phase.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=3600)
        if result.returncode != 0:
            raise MeasureError(f"ngspice failed, see {folder / 'phase.log'}")
        data = read_wrdata(folder / "phase.txt", ["gate", "clk"])
        found, phases, losses = figures(*data["clk"], *data["gate"], supply / 2)
        with open(folder / "holds.txt", "w") as handle:
            for phase, loss in sorted(zip(phases, losses)):
                handle.write(f"{phase:.4f} {loss:.3f}\n")
        print_figures(found)
    except (KeyError, ValueError, OSError, MeasureError, subprocess.SubprocessError) as error:
        print(f"hold_phase: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
