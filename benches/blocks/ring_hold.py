#!/usr/bin/env python3
"""Long hold of itd_ring with itd_buf at fast and hot, closed just past each tap crossing."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RUN = os.environ.get("RING_RUN", os.path.join(ROOT, "build", "blocks", "hold"))
CELLS = os.path.join(ROOT, "cells")
CORNER, TEMP, SUPPLY = "ff", 85, 1.98
HOLD = 5e-3
LAG = 3e-9
T_SETTLE = 1.5e-6

DECK = """ring_hold: {hold_ms:g} ms hold of itd_ring at {corner}, {supply} V, {temp} C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {cells}/itd_ring.spice
.include {cells}/itd_buf.spice
.temp {temp}
.param supply={supply} iring=1.5u

* supplies
Vbias vdd_bias 0 {{supply}}
Vring vdd_ring 0 {{supply}}
Vbuf vdd_buf 0 {{supply}}
Vlogic vdd_logic 0 {{supply}}
.model sw_off sw vt=0.9 vh=0.1 ron=100 roff=1e13

* enable
Ven en_src 0 pwl(0 0 100n 0 101n {{supply}})
Ren en_src en_a 1k
Xen_buf en_a 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2
{copies}
* held-node leakage, stage 3 forced high and stage 4 low with the gate closed
Vgate_leak gate_leak 0 0
Xring_leak gate_leak en vbn_leak vbp_leak tap_leak vdd_ring 0 itd_ring
Vhigh xring_leak.n3 0 {{supply}}
Vlow xring_leak.n4 0 0
{bias_leak}
* Gear integration: trapezoidal ringing on the long steps of the hold upsets the kit cells.
.option method=gear

.control
set num_threads=1
save tap_rise tap_fall clk_rise clk_fall gate_rise gate_fall vhigh#branch vlow#branch
tran 1n {stop} 0 2u
{measures}
.endc
.end
"""

COPY = """
* copy{s}: gate closed at {close_ns:.3f} ns, opened at {open_ns:.3f} ns
Vgate{s} gate{s}_src 0 pwl(0 0 150n 0 151n {{supply}} {close_ns:.3f}n {{supply}} {close_end:.3f}n 0 {open_ns:.3f}n 0 {open_end:.3f}n {{supply}})
Rgate{s} gate{s}_src gate{s}_a 1k
Xgate{s}_buf gate{s}_a 0 0 vdd_logic vdd_logic gate{s} sky130_fd_sc_hd__buf_2
{bias}
Xring{s} gate{s} en vbn{s} vbp{s} tap{s} vdd_ring 0 itd_ring
Xbuf{s} tap{s} en vbn{s} vbp{s} clk{s} vdd_buf 0 itd_buf
Xload_inv{s} clk{s} 0 0 vdd_logic vdd_logic clk{s}_b sky130_fd_sc_hd__inv_1
Xload_ff{s} clk{s} 0 vdd_logic 0 0 vdd_logic vdd_logic clk{s}_q sky130_fd_sc_hd__dfrtp_1
"""

BIAS = """Iring_n{s} vdd_bias vbn{s} pwl(0 0 100n 0 101n {{iring}})
XDN{s} vbn{s} vbn{s} 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbn{s} vbn{s} 0 200f
Iring_p{s} vbp{s} 0 pwl(0 0 100n 0 101n {{iring}})
XDP{s} vbp{s} vbp{s} vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbp{s} vbp{s} vdd_bias 200f
Sn{s} vbn{s} 0 0 en sw_off
Sp{s} vbp{s} vdd_bias 0 en sw_off
"""

FIRST = """
meas tran t_rise when v(tap_rise)={mid} rise=1 td={settle}
meas tran t_fall when v(tap_rise)={mid} fall=1 td={settle}
meas tran t_next when v(tap_rise)={mid} rise=2 td={settle}
print t_rise t_fall t_next
"""

SECOND = """
* leakage of the held nodes
meas tran i_high avg vhigh#branch from={leak_from} to={leak_to}
meas tran i_low avg vlow#branch from={leak_from} to={leak_to}
let leak_high_pa = -i_high*1e12
let leak_low_pa = i_low*1e12
print leak_high_pa leak_low_pa
"""

RESUME = """
* hold{s}
meas tran t_close when v(gate{s})={mid} fall=1 td={settle}
meas tran t_open when v(gate{s})={mid} rise=1 td={open_td}
meas tran t_resume when v(tap{s})={mid} {after}=1 td=$&t_open
meas tran t_edge when v(clk{s})={mid} cross=1 td={edge_td}
meas tran v_end find v(tap{s}) at={end_at}
let run_ns = ({close_run:.6e} + t_resume - t_open)*1e9
let phase_error_stages = ({close_run:.6e} + t_resume - t_open - {half:.6e})/({period:.6e}/14)
let clk_edge_in_hold = 0
if t_edge < t_open
  let clk_edge_in_hold = 1
end
echo hold{s}: tap $&v_end V before the opening
print run_ns phase_error_stages clk_edge_in_hold
"""


def simulate(tag, closes, stop, measures):
    os.makedirs(RUN, exist_ok=True)
    copies = ""
    for s, close in closes.items():
        copies += COPY.format(s=s, close_ns=close * 1e9, close_end=close * 1e9 + 1,
                              open_ns=(close + HOLD) * 1e9, open_end=(close + HOLD) * 1e9 + 1,
                              bias=BIAS.format(s=s))
    deck = DECK.format(hold_ms=HOLD * 1e3, corner=CORNER, supply=SUPPLY, temp=TEMP, cells=CELLS,
                       copies=copies, bias_leak=BIAS.format(s="_leak"), stop=stop, measures=measures)
    path = os.path.join(RUN, tag + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=RUN)
    return result.stdout


def value(text, name):
    found = re.search(rf"^{name}\s*=\s*([-0-9.e+]+)", text, re.M)
    if not found:
        sys.exit(f"ring_hold: {name} not measured")
    return float(found.group(1))


def main():
    mid = SUPPLY / 2

    # free-running pass for the tap crossings
    late = 1.0
    text = simulate("crossings", {"_rise": late, "_fall": late}, "2.2u",
                    FIRST.format(mid=mid, settle=f"{T_SETTLE*1e9:.0f}n"))
    t_rise, t_fall, t_next = (value(text, n) for n in ("t_rise", "t_fall", "t_next"))
    period = t_next - t_rise
    half = t_fall - t_rise

    # hold pass, each copy closed LAG after its crossing
    closes = {"_rise": t_rise + LAG, "_fall": t_fall + LAG}
    measures = SECOND.format(leak_from=f"{(T_SETTLE + HOLD - 100e-6)*1e6:.3f}u",
                             leak_to=f"{(T_SETTLE + HOLD)*1e6:.3f}u")
    for s, after, crossing in (("_rise", "fall", t_rise), ("_fall", "rise", t_fall)):
        close = closes[s]
        gap = half if s == "_rise" else period - half
        measures += RESUME.format(s=s, mid=mid, after=after, settle=f"{T_SETTLE*1e9:.0f}n",
                                  open_td=f"{(close + HOLD - 20e-9)*1e9:.3f}n",
                                  edge_td=f"{(close + 10e-9)*1e9:.3f}n",
                                  end_at=f"{(close + HOLD - 10e-9)*1e9:.3f}n",
                                  close_run=close - crossing, half=gap, period=period)
    stop = f"{(max(closes.values()) + HOLD + 0.6e-6)*1e6:.3f}u"
    text = simulate("hold", closes, stop, measures)

    print(f"period_ns = {period*1e9:.2f}")
    print(f"half_ns = {half*1e9:.2f}")
    for line in text.splitlines():
        if re.match(r"^(leak_|run_ns|phase_error|clk_edge|hold_)", line):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
