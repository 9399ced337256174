* itd_idle: hold timer that tells the counter when the last clk edge of a window has passed
.subckt itd_idle gate en vbp busy vdd vss

* timing node
* After the gate falls, the keepers can still round a held tap across the buffer's threshold and
* make a clk edge some hundreds of ns later. The timer charges about 0.45 pF from a starved PMOS
* off vbp, so it scales with the keeper currents across corners and lasts several times as long.
* W=0.42 L=8 copies the vbp diode (W=2 L=2) at about a twentieth of I_ring.
XPS charge vbp vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG timer gate charge vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* an open gate discharges the timer at once, so busy follows the gate's rise within a few ns
XNG timer gate discharge vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE discharge en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W=10 L=5, five times the area that gave 175 ns at slow_cold
XCT vss timer vss vss sky130_fd_pr__nfet_01v8 L=5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* standby
* With en low vbp sits at vdd and the timer would float, so it is held high, which keeps idle
* asserted. The series NMOS XNE stops the gate from fighting this pull.
XOFF timer en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* squaring
* L=1 limits the crowbar current while the timer ramps slowly through the threshold
XIP timer_b timer vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN timer_b timer vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP busy_b timer_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBN busy_b timer_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOP busy busy_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XON busy busy_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends itd_idle
