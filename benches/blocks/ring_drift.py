#!/usr/bin/env python3
"""Frequency drift of itd_ring with itd_buf over supply, temperature, current and process."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RUN = os.environ.get("RING_RUN", os.path.join(ROOT, "build", "blocks", "drift"))
CELLS = os.path.join(ROOT, "cells")

# Fixed bias: ideal I_ring into the vbn and vbp diodes
FIXED_BIAS = """
Iring_n vdd_bias vbn pwl(0 0 100n 0 101n {iring})
Iring_p vbp 0 pwl(0 0 100n 0 101n {iring})
"""

# Tracking bias: a share (vdd - Vgs)/R from a replica diode and a high_po resistor, plus a
# small fixed part, mirrored into both diodes. The fixed part is ideal here because the bias
# makes it from iref.
TRACKING_BIAS = """
Ifixed_n vdd_bias vbn pwl(0 0 100n 0 101n {fixed})
Ifixed_p vbp 0 pwl(0 0 100n 0 101n {fixed})
XRES vdd_bias rep 0 sky130_fd_pr__res_high_po_0p35 l={lres}
XREP rep rep 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP vbp rep 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN fold rep 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFD fold fold vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFM vbn fold vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""

DECK = """ring_drift point {tag}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {cells}/itd_ring.spice
.include {cells}/itd_buf.spice
.temp {temp}

Vbias vdd_bias 0 {vdd}
Vring vdd_ring 0 {vdd}
Vlogic vdd_logic 0 {vdd}

Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Vgate gate_src 0 pwl(0 0 150n 0 151n {vdd})
Ren en_src en_a 1k
Rgate gate_src gate_a 1k
Xen_buf en_a 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2
Xgate_buf gate_a 0 0 vdd_logic vdd_logic gate sky130_fd_sc_hd__buf_2

XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbn vbn 0 200f
XDP vbp vbp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbp vbp vdd_bias 200f
{bias}
Xring gate en vbn vbp tap vdd_ring 0 itd_ring
Xbuf tap en vbn vbp clk vdd_ring 0 itd_buf
Xload_inv clk 0 0 vdd_logic vdd_logic clk_b sky130_fd_sc_hd__inv_1
Xload_ff clk 0 vdd_logic 0 0 vdd_logic vdd_logic q sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
save tap
tran 1n 4.2u
meas tran t_first when v(tap)={mid} rise=1 td=1.1u
meas tran t_last when v(tap)={mid} rise=17 td=1.1u
let freq_mhz = 16/(t_last - t_first)/1e6
print freq_mhz
.endc
.end
"""

# Law of the tracking bias: fixed part and resistor length (um) of the replica
FIXED = 0.14e-6
LRES = 800

NOMINAL = (1.8, 27)
EXTREMES = [(1.62, -20), (1.62, 85), (1.98, -20), (1.98, 85)]


def point(tag, corner="tt", vdd=1.8, temp=27, iring=1.5e-6, tracking=False):
    os.makedirs(RUN, exist_ok=True)
    if tracking:
        bias = TRACKING_BIAS.format(fixed=FIXED, lres=LRES)
    else:
        bias = FIXED_BIAS.format(iring=iring)
    path = os.path.join(RUN, tag + ".sp")
    with open(path, "w") as deck:
        deck.write(DECK.format(tag=tag, corner=corner, temp=temp, vdd=vdd, mid=vdd / 2,
                               bias=bias, cells=CELLS))
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=RUN)
    found = re.search(r"^freq_mhz = ([-0-9.e+]+)", result.stdout, re.M)
    return tag, float(found.group(1)) if found else None


def main():
    points = [dict(tag="fixed_nom")]
    points += [dict(tag=f"fixed_{v}_{t}", vdd=v, temp=t) for v, t in EXTREMES]
    points += [dict(tag=f"current_{i*1e9:.0f}n", iring=i) for i in (1.2e-6, 1.975e-6)]
    points += [dict(tag=f"corner_{c}", corner=c) for c in ("ss", "ff")]
    points += [dict(tag="tracking_nom", tracking=True)]
    points += [dict(tag=f"tracking_{v}_{t}", vdd=v, temp=t, tracking=True) for v, t in EXTREMES]
    with ThreadPoolExecutor(int(os.environ.get("RING_JOBS", "2"))) as pool:
        results = dict(pool.map(lambda p: point(**p), points))

    failed = [tag for tag, freq in results.items() if freq is None]
    for tag, freq in results.items():
        print(f"{tag:22s} {freq if freq else float('nan'):8.4f} MHz")

    worst = {}
    for mode in ("fixed", "tracking"):
        base = results[f"{mode}_nom"]
        drifts = [100 * (results[f"{mode}_{v}_{t}"] / base - 1) for v, t in EXTREMES
                  if results[f"{mode}_{v}_{t}"] and base]
        for (v, t), d in zip(EXTREMES, drifts):
            print(f"{mode:8s} {v} V {t:4d} C  drift {d:+6.2f} %")
        worst[mode] = max(abs(d) for d in drifts) if drifts else float("nan")
    print(f"drift_fixed_pct = {worst['fixed']:.2f}")
    print(f"drift_pct = {worst['tracking']:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
