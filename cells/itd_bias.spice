* itd_bias: cascode bias with 5-bit ring current trim
.subckt itd_bias iref en trim0 trim1 trim2 trim3 trim4 ib_a ib_b vbn vbp vdd vss

* enable inverter and trim gating
XINV_EN_P en_n en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINV_EN_N en_n en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNAND_T0_PT trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNAND_T0_PE trim0_n en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNAND_T0_NT trim0_n trim0 trim0_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNAND_T0_NE trim0_stack en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNAND_T1_PT trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNAND_T1_PE trim1_n en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNAND_T1_NT trim1_n trim1 trim1_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNAND_T1_NE trim1_stack en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNAND_T2_PT trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNAND_T2_PE trim2_n en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNAND_T2_NT trim2_n trim2 trim2_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNAND_T2_NE trim2_stack en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNAND_T3_PT trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNAND_T3_PE trim3_n en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNAND_T3_NT trim3_n trim3 trim3_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNAND_T3_NE trim3_stack en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNAND_T4_PT trim4_n trim4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNAND_T4_PE trim4_n en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNAND_T4_NT trim4_n trim4 trim4_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNAND_T4_NE trim4_stack en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference input
* The iref path is opened at the pin by an lvt PMOS, because ncasc sits near 1.3 V
* at slow and cold, above what an NMOS switch or a standard PMOS could pass.
XSW_IREF ncasc en_n iref vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stacked diodes set ncasc, so every NMOS output sees the reference Vds
* L=2 units at 0.25 uA, lvt cascodes to keep the iref pin low
XNCASC_REF ncasc ncasc ngate vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XNREF ngate ngate vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4

* NMOS outputs from iref
* ring reference, a fixed quarter from iref and three quarters that track the supply
* The ring's frequency at fixed current rises as vdd falls, because each node swings by
* about 2 vdd - Vtn - Vtp a period. The share (vdd - Vgs) / R rises with vdd by about the
* same fraction, and the trim array scales both parts alike.
XNRING nring_low ngate vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply-tracking share
* res_high_po rather than res_xhigh_po, whose temperature coefficient ngspice drops
XSW_SHARE share_top en_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRES_SHARE share_top share vss sky130_fd_pr__res_high_po_0p35 l=740
* diode and copy at the starving size, so Vgs tracks the ring's own NMOS
XDIODE_SHARE share share vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XCOPY_SHARE nring_low share vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRING_CASC pgate_ring ncasc nring_low vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
* 0.25 uA into the tail reference diode
XNTAIL ntail_low ngate vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTAIL_CASC pgate_tail ncasc ntail_low vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.25 uA into the PMOS cascode bias, uncascoded because pcasc sits near 0.35 V at slow and cold
XNPCASC pcasc ngate vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode bias
* The stack puts the Vsg of a shorter lvt device across every PMOS mirror device. It sits
* below the unit Vsg to leave vbn headroom at slow and cold, and the long units make the
* Vds difference to their diode reference negligible.
XPCASC_TOP pcasc_mid pcasc_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10
XPCASC pcasc pcasc pcasc_mid vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10

* ring reference diode, 40 units
* Units are lvt W=0.42 L=8 at 25 nA. L=8 sets matching (about 5 percent a unit) against
* the gate load on pgate_ring, which sets the 1.2 us settling after en.
XREF pgate_ring pgate_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=40

* Each group has its own standard-Vt series switch and lvt cascode, with m equal to its
* unit count. An lvt switch leaks as much as a unit at fast and hot.
* Groups are written with m, so a mismatch run draws one offset for a whole group and
* understates the trim steps' spread. The layout draws every unit on its own.

* always-on units
XBASE base_drain pgate_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=48
XSW_BASE base_casc en_n base_drain vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=48
XCASC_BASE vbn pcasc base_casc vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=48

* trim0 units
XT0_1 trim0_drain pgate_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW_T0 trim0_casc trim0_n trim0_drain vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCASC_T0 vbn pcasc trim0_casc vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trim1 units
XT1 trim1_drain pgate_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XSW_T1 trim1_casc trim1_n trim1_drain vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XCASC_T1 vbn pcasc trim1_casc vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2

* trim2 units
XT2 trim2_drain pgate_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XSW_T2 trim2_casc trim2_n trim2_drain vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XCASC_T2 vbn pcasc trim2_casc vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4

* trim3 units
XT3 trim3_drain pgate_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XSW_T3 trim3_casc trim3_n trim3_drain vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XCASC_T3 vbn pcasc trim3_casc vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8

* trim4 units
XT4 trim4_drain pgate_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XSW_T4 trim4_casc trim4_n trim4_drain vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XCASC_T4 vbn pcasc trim4_casc vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16

* array dummies, one ring around the 7 x 17 core
XDUM vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=52

* ring diodes, same size as the starving devices
XDIODE_N vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCOPY_N vbp vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE_P vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling against ring kickback, about 0.8 pF each
XDECAP_N vss vbn vss vss sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDECAP_P vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* comparator tails, 0.25 uA reference mirrored 1:4
XTAIL_REF pgate_tail pgate_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL_A tail_a pgate_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
XTAIL_A_SW tail_a_casc en_n tail_a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XTAIL_A_CASC ib_a pcasc tail_a_casc vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
XTAIL_B tail_b pgate_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
XTAIL_B_SW tail_b_casc en_n tail_b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XTAIL_B_CASC ib_b pcasc tail_b_casc vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4

* disable pulls
XOFF_NGATE ngate en_n vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_NCASC ncasc en_n vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_SHARE share en_n vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_VBN vbn en_n vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_IB_A ib_a en_n vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_IB_B ib_b en_n vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_PGATE_RING pgate_ring en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_PGATE_TAIL pgate_tail en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_PCASC pcasc en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_VBP vbp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
Cw_en_n en_n vss 1f
Cw_trim0_n trim0_n vss 1f
Cw_trim1_n trim1_n vss 1f
Cw_trim2_n trim2_n vss 1f
Cw_trim3_n trim3_n vss 1f
Cw_trim4_n trim4_n vss 1f
Cw_ngate ngate vss 1f
Cw_ncasc ncasc vss 1f
Cw_nring_low nring_low vss 1f
Cw_share share vss 1f
Cw_share_top share_top vss 1f
Cw_ntail_low ntail_low vss 1f
Cw_pgate_ring pgate_ring vss 1f
Cw_pgate_tail pgate_tail vss 1f
Cw_pcasc pcasc vss 1f
Cw_pcasc_mid pcasc_mid vss 1f
Cw_tail_a tail_a vss 1f
Cw_tail_b tail_b vss 1f
Cw_tail_a_casc tail_a_casc vss 1f
Cw_tail_b_casc tail_b_casc vss 1f
Cw_trim0_stack trim0_stack vss 1f
Cw_trim1_stack trim1_stack vss 1f
Cw_trim2_stack trim2_stack vss 1f
Cw_trim3_stack trim3_stack vss 1f
Cw_trim4_stack trim4_stack vss 1f
Cw_base_drain base_drain vss 1f
Cw_base_casc base_casc vss 1f
Cw_trim0_drain trim0_drain vss 1f
Cw_trim0_casc trim0_casc vss 1f
Cw_trim1_drain trim1_drain vss 1f
Cw_trim1_casc trim1_casc vss 1f
Cw_trim2_drain trim2_drain vss 1f
Cw_trim2_casc trim2_casc vss 1f
Cw_trim3_drain trim3_drain vss 1f
Cw_trim3_casc trim3_casc vss 1f
Cw_trim4_drain trim4_drain vss 1f
Cw_trim4_casc trim4_casc vss 1f

.ends itd_bias
