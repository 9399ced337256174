* itd_ring: gated current-starved ring oscillator, seven stages
.subckt itd_ring gate en vbn vbp out vdd vss

* gate complement
* W=0.84 pull-up drives 7 switch and 18 keeper gates with edges near 0.2 ns
XGP gate_b gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGN gate_b gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable complement
XEP en_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN en_b en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start pull-down
* Holds n1 low while en is low, so the ring never starts from the point where every
* stage sits at its trip voltage. L=1 keeps its off leakage well under the keeper current.
XST n1 en_b vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1
* Starving devices copy the vbp and vbn diodes (W=2 L=2 and W=1 L=2), so each carries I_ring.
XPS1 ps1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Switches sit next to the inverter and are minimum width to keep the charge they
* share at each gate edge small. L=0.5 cuts their off leakage at fast and hot.
XPG1 pg1 gate_b ps1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter pair, the node capacitance is set by the MOS capacitors
XPI1 n1 out pg1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI1 n1 out ng1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG1 ng1 gate ns1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS1 ns1 vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MOS capacitors to both rails keep the node capacitance near flat over the swing.
* W=0.965 centres code 12 on 8.00 MHz at typical (7.996 MHz, main reference deck).
XCN1 vss n1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
XCP1 vdd n1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
* Keeper, powered only while the gate is low. The sense inverter rounds a held node
* to the nearer rail at about mid-supply, then the feedback inverter, starved to
* about 150 nA (W=0.42 L=4 and L=8 off vbp and vbn), holds it against leakage.
* The feedback switches sit next to the node, so the long starving devices are cut
* off from it while the ring runs. L=1 on the feedback pair cuts its off leakage.
* XKR clamps kb low while the ring runs. A floating sense inverter made the node
* capacitance depend on the last hold and slowed the ring by about 0.7 percent.
* The output stage keeps its own node through itd_buf, so no keeper is placed on out.
XKPG1 kvp1 gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP11 kb1 n1 kvp1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKN11 kb1 n1 kvn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNG1 kvn1 gate_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKR1 kb1 gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPS1 kp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP21 kq1 kb1 kp1 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPF1 n1 gate kq1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNF1 n1 gate_b km1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN21 km1 kb1 kn1 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNS1 kn1 vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimate
Cw1 n1 vss 1.5f

* stage 2
XPS2 ps2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG2 pg2 gate_b ps2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI2 n2 n1 pg2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI2 n2 n1 ng2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG2 ng2 gate ns2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS2 ns2 vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN2 vss n2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
XCP2 vdd n2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
XKPG2 kvp2 gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP12 kb2 n2 kvp2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKN12 kb2 n2 kvn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNG2 kvn2 gate_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKR2 kb2 gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPS2 kp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP22 kq2 kb2 kp2 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPF2 n2 gate kq2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNF2 n2 gate_b km2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN22 km2 kb2 kn2 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNS2 kn2 vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimate
Cw2 n2 vss 1.5f

* stage 3
XPS3 ps3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG3 pg3 gate_b ps3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI3 n3 n2 pg3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI3 n3 n2 ng3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG3 ng3 gate ns3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS3 ns3 vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN3 vss n3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
XCP3 vdd n3 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
XKPG3 kvp3 gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP13 kb3 n3 kvp3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKN13 kb3 n3 kvn3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNG3 kvn3 gate_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKR3 kb3 gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPS3 kp3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP23 kq3 kb3 kp3 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPF3 n3 gate kq3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNF3 n3 gate_b km3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN23 km3 kb3 kn3 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNS3 kn3 vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimate
Cw3 n3 vss 1.5f

* stage 4
XPS4 ps4 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG4 pg4 gate_b ps4 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI4 n4 n3 pg4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI4 n4 n3 ng4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG4 ng4 gate ns4 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS4 ns4 vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN4 vss n4 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
XCP4 vdd n4 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
XKPG4 kvp4 gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP14 kb4 n4 kvp4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKN14 kb4 n4 kvn4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNG4 kvn4 gate_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKR4 kb4 gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPS4 kp4 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP24 kq4 kb4 kp4 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPF4 n4 gate kq4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNF4 n4 gate_b km4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN24 km4 kb4 kn4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNS4 kn4 vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimate
Cw4 n4 vss 1.5f

* stage 5
XPS5 ps5 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG5 pg5 gate_b ps5 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI5 n5 n4 pg5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI5 n5 n4 ng5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG5 ng5 gate ns5 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS5 ns5 vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN5 vss n5 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
XCP5 vdd n5 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
XKPG5 kvp5 gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP15 kb5 n5 kvp5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKN15 kb5 n5 kvn5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNG5 kvn5 gate_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKR5 kb5 gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPS5 kp5 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP25 kq5 kb5 kp5 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPF5 n5 gate kq5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNF5 n5 gate_b km5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN25 km5 kb5 kn5 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNS5 kn5 vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimate
Cw5 n5 vss 1.5f

* stage 6
XPS6 ps6 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG6 pg6 gate_b ps6 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI6 n6 n5 pg6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI6 n6 n5 ng6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG6 ng6 gate ns6 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS6 ns6 vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN6 vss n6 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
XCP6 vdd n6 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
XKPG6 kvp6 gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP16 kb6 n6 kvp6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKN16 kb6 n6 kvn6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNG6 kvn6 gate_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKR6 kb6 gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPS6 kp6 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP26 kq6 kb6 kp6 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPF6 n6 gate kq6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNF6 n6 gate_b km6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN26 km6 kb6 kn6 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNS6 kn6 vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimate
Cw6 n6 vss 1.5f

* stage 7
XPS7 ps7 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG7 pg7 gate_b ps7 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI7 out n6 pg7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI7 out n6 ng7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG7 ng7 gate ns7 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS7 ns7 vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN7 vss out vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
XCP7 vdd out vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
* wire estimate
Cw7 out vss 1.5f

.ends itd_ring
