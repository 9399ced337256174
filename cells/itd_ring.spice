* itd_ring: gated current-starved ring oscillator, seven stages

* One stage: starved inverter, MOS capacitors, keeper and standby pulls. The ring places it
* seven times with the same wiring, so every node carries the same devices. Which rail a node
* is parked on with en low is chosen by pull_down and pull_up_b, and the unused pull is tied off.
.subckt itd_ring_stage in out gate gate_b hold hold_b pull_down pull_up_b vbn vbp vdd vss

* starved inverter
* Starving devices copy the vbp and vbn diodes (W=2 L=2 and W=1 L=2), so each carries I_ring.
XPS ps vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Switches sit next to the inverter and are minimum width to keep the charge they
* share at each gate edge small. L=0.5 cuts their off leakage at fast and hot.
XPG pg gate_b ps vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter pair, the node capacitance is set by the MOS capacitors
XPI out in pg vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI out in ng vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG ng gate ns vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS ns vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* node capacitance
* MOS capacitors to both rails keep the node capacitance near flat over the swing.
* W=0.835 centres code 12 on 8.00 MHz at typical with the drawn ring, buffer and bias
* (8.005 MHz at code 12 in the trim and gated testbenches at typical, extracted). 0.01 um
* of W moves the ring by about 0.67 percent.
XCN vss out vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.835 nf=1 ad=0.2422 as=0.2422 pd=2.25 ps=2.25
XCP vdd out vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.835 nf=1 ad=0.2422 as=0.2422 pd=2.25 ps=2.25

* keeper
* Works only while hold is high (en high, gate low). The sense inverter rounds a held node
* to the nearer rail at about mid-supply, then the feedback inverter, starved to about
* 150 nA (W=0.42 L=4 and L=8 off vbp and vbn), holds it against leakage. The sense
* inverter is unstarved, so hold also needs en high. With en low vbn and vbp are off, and
* a node left near mid-supply would make it conduct microamps.
* The feedback switches sit next to the node, so the long starving devices are cut
* off from it while the ring runs. L=1 on the feedback pair cuts its off leakage.
* XKR clamps kb low while the keeper is off. A floating sense inverter made the node
* capacitance depend on the last hold and slowed the ring by about 0.7 percent.
XKPG kvp hold_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP1 kb out kvp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKN1 kb out kvn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNG kvn hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKR kb hold_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPS kp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP2 kq kb kp vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPF out hold_b kq vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNF out hold km vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN2 km kb kn vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNS kn vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* standby pulls
* Park the node on a rail while en is low. L=1 keeps the off leakage of both, the tied-off
* one included, well under the keeper current.
XPD out pull_down vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU out pull_up_b vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends itd_ring_stage


.subckt itd_ring gate en vbn vbp out vdd vss

* gate complement
* 2:1 inverter for the seven PMOS switches
XGP gate_b gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN gate_b gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable complement
XEP en_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN en_b en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper hold, en and not gate
* Taken from en as well as the gate, so en dropped inside an open window never powers
* the keepers without their bias.
XHP1 hold_p en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHP2 hold gate hold_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHN1 hold en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHN2 hold gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBN hold_b hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stages
* With en low the nodes alternate from n1 low to out low. Only stage 1 sees an input that
* disagrees with its output, so the ring starts from there with a single edge.
* Stage 7 carries a keeper like the others. It rounds out at mid-supply and outweighs the
* buffer's own input keeper (about 150 nA against 80 nA), so out ends a hold on the ring's
* side. A hold that closes just after out crossed mid-supply therefore finishes that edge
* inside the hold, and its clk edge comes some hundreds of ns after the gate falls (about
* 440 ns at typical).
X1 out n1 gate gate_b hold hold_b en_b vdd vbn vbp vdd vss itd_ring_stage
X2 n1 n2 gate gate_b hold hold_b vss en vbn vbp vdd vss itd_ring_stage
X3 n2 n3 gate gate_b hold hold_b en_b vdd vbn vbp vdd vss itd_ring_stage
X4 n3 n4 gate gate_b hold hold_b vss en vbn vbp vdd vss itd_ring_stage
X5 n4 n5 gate gate_b hold hold_b en_b vdd vbn vbp vdd vss itd_ring_stage
X6 n5 n6 gate gate_b hold hold_b vss en vbn vbp vdd vss itd_ring_stage
X7 n6 out gate gate_b hold hold_b en_b vdd vbn vbp vdd vss itd_ring_stage

.ends itd_ring
