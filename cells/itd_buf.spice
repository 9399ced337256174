* itd_buf: input inverter, starved Schmitt trigger and squaring chain for the ring tap
.subckt itd_buf in en vbn vbp out vdd vss

* input inverter
* Two minimum gates are all that the ring's last node sees, about the load of the next stage's
* input. The Schmitt trigger's four input gates and their wiring on the tap had made the last
* stage the slowest to resume after a hold (20.5 ns at slow_cold). A held tap is rounded to a
* rail by the ring's own keeper, so the unstarved inverter draws no current in a hold. clk
* follows the inverted tap.
XIP x in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN x in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* starved Schmitt trigger
* Starving devices copy the vbn and vbp diodes 1:1 at a shorter L, about 1.5 uA, which bounds
* the current while a hold leaves the input near a threshold. At 0.63 uA the drawn buffer's
* Schmitt output could not follow the ring at slow_cold.
XPS sp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.84 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 sy x sp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 so x sy vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 sy so vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 so x sx vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 sx x sn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 sx so vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS sn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.84 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* standby clamp
* With en low vbn and vbp sit at their off rails and the Schmitt output would float, so it
* is pulled high to keep the squaring chain and clk defined.
XOFF so en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* squaring chain
* L=0.5 limits the crowbar current of the first inverter on the slow Schmitt output
XAP a so vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN a so vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP b a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBN b a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2:1 output inverter drives an inv_1 and a flop clock pin with edges well under 1 ns
XCP out b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XCN out b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends itd_buf
