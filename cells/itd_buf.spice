* itd_buf: starved Schmitt trigger and squaring chain for the ring tap
.subckt itd_buf in en vbn vbp out vdd vss

* starved Schmitt trigger
* Starving devices at 0.42 of the vbn and vbp diodes give about 0.63 uA, which bounds the
* current while a hold leaves the input near a threshold.
XPS sp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum input devices keep the load on the ring node near 2 fF
XP1 sy in sp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 so in sy vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 sy so vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 so in sx vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 sx in sn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 sx so vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS sn vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input keeper
* Pulls the held ring tap toward the side the Schmitt trigger has already taken, so a
* long hold never makes a clk edge. Starved to about 80 nA (L=8 and L=16, W=0.42), well
* above the leakage of a held node and small against I_ring. L=20 has no valid ss model,
* and L=1 on the switching pair keeps its off leakage low.
XKPS kp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP in so kp vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN in so kn vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNS kn vbn vss vss sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* wire estimate
Cw_so so vss 1f
Cw_a a vss 1f
Cw_b b vss 1f
Cw_out out vss 1f

.ends itd_buf
