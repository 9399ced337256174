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

* reference input, wide-swing
* The pin sits one Vgs above vss. An lvt NMOS passes it, because a standard one, with its
* source lifted 0.66 V, drops 0.4 V at slow and cold.
XSW_IREF iref en ngate vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the reference takes its gate from the top of its cascode, so every NMOS output sees its Vds
XNCASC_REF ngate ncasc nref_low vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
* L=2 units at 0.25 uA
XNREF nref_low ngate vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4

* cascode gate bias
* A long standard-Vt diode at 0.25 uA sits about 0.27 V above the lvt cascodes' Vgs at every
* corner, which leaves each NMOS mirror device that much Vds.
XNCASC_FEED ncasc_feed pcasc_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10
* standard-Vt switch, because the lvt feed alone leaks about 7 nA at fast and hot with en low
XSW_NCASC ncasc en_n ncasc_feed vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNCASC_DIODE ncasc ncasc vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS outputs from iref
* ring reference, a fixed quarter from iref and three quarters that track the supply
* The ring's frequency at fixed current rises as vdd falls, because each node swings by
* about 2 vdd - Vtn - Vtp a period. The share (vdd - Vgs) / R rises with vdd by about the
* same fraction, and the trim array scales both parts alike.
XNRING nring_low ngate vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply-tracking share
* res_high_po rather than res_xhigh_po, whose temperature coefficient ngspice drops
XSW_SHARE share_top en_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRES_SHARE share_top share vss sky130_fd_pr__res_high_po_0p35 l=746
* diode and copy at the starving size, so Vgs tracks the ring's own NMOS
* The diode is cascoded like the copy, so both see the same Vds.
XCASC_SHARE share ncasc share_low vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
XDIODE_SHARE share_low share vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XCOPY_SHARE nring_low share vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRING_CASC pgate_ring ncasc nring_low vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
* 0.25 uA into the tail reference diode
XNTAIL ntail_low ngate vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTAIL_CASC pgate_tail ncasc ntail_low vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.25 uA into the PMOS cascode bias, uncascoded because pcasc sits near 0.35 V at slow and cold
XNPCASC pcasc ngate vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode bias
* The stack puts the Vsg of a shorter lvt device across every trim unit and its switch,
* well below the unit Vsg, which leaves vbn headroom at slow and cold.
XPCASC_TOP pcasc_mid pcasc_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10
XPCASC pcasc pcasc pcasc_mid vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10

* trim array, 119 mirror units in a 7 x 17 core
* Each trim unit is its own instance, so a mismatch run draws every unit and the code steps
* spread as drawn. The reference and always-on units only set the gain that the trim takes
* out, so they are written with m, whose single draw has the spread of their sum; LVS merges
* the drawn units of a group, which share drain, gate and source. Each group has one series
* switch and one cascode of the same m, drawn beside the array, so the array holds mirror
* devices alone. The ring of dummies around the core is drawn only; LVS drops it.

* ring reference diode, 40 units
* The reference takes its gate from the top of its own cascode, so reference and outputs
* share one mirror Vds.
XREF ref_drain pgate_ring vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=40
XSW_REF ref_switched en_n ref_drain vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=40
XCASC_REF pgate_ring pcasc ref_switched vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=40

* always-on units, 48
XBASE base_drain pgate_ring vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=48
XSW_BASE base_switched en_n base_drain vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=48
XCASC_BASE vbn pcasc base_switched vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=48

* trim0, 1 unit
XT0_1 trim0_drain pgate_ring vdd itd_bias_unit
XSW_T0 trim0_switched trim0_n trim0_drain vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCASC_T0 vbn pcasc trim0_switched vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trim1, 2 units
XT1_1 trim1_drain pgate_ring vdd itd_bias_unit
XT1_2 trim1_drain pgate_ring vdd itd_bias_unit
XSW_T1 trim1_switched trim1_n trim1_drain vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XCASC_T1 vbn pcasc trim1_switched vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2

* trim2, 4 units
XT2_1 trim2_drain pgate_ring vdd itd_bias_unit
XT2_2 trim2_drain pgate_ring vdd itd_bias_unit
XT2_3 trim2_drain pgate_ring vdd itd_bias_unit
XT2_4 trim2_drain pgate_ring vdd itd_bias_unit
XSW_T2 trim2_switched trim2_n trim2_drain vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XCASC_T2 vbn pcasc trim2_switched vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4

* trim3, 8 units
XT3_1 trim3_drain pgate_ring vdd itd_bias_unit
XT3_2 trim3_drain pgate_ring vdd itd_bias_unit
XT3_3 trim3_drain pgate_ring vdd itd_bias_unit
XT3_4 trim3_drain pgate_ring vdd itd_bias_unit
XT3_5 trim3_drain pgate_ring vdd itd_bias_unit
XT3_6 trim3_drain pgate_ring vdd itd_bias_unit
XT3_7 trim3_drain pgate_ring vdd itd_bias_unit
XT3_8 trim3_drain pgate_ring vdd itd_bias_unit
XSW_T3 trim3_switched trim3_n trim3_drain vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XCASC_T3 vbn pcasc trim3_switched vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8

* trim4, 16 units
XT4_1 trim4_drain pgate_ring vdd itd_bias_unit
XT4_2 trim4_drain pgate_ring vdd itd_bias_unit
XT4_3 trim4_drain pgate_ring vdd itd_bias_unit
XT4_4 trim4_drain pgate_ring vdd itd_bias_unit
XT4_5 trim4_drain pgate_ring vdd itd_bias_unit
XT4_6 trim4_drain pgate_ring vdd itd_bias_unit
XT4_7 trim4_drain pgate_ring vdd itd_bias_unit
XT4_8 trim4_drain pgate_ring vdd itd_bias_unit
XT4_9 trim4_drain pgate_ring vdd itd_bias_unit
XT4_10 trim4_drain pgate_ring vdd itd_bias_unit
XT4_11 trim4_drain pgate_ring vdd itd_bias_unit
XT4_12 trim4_drain pgate_ring vdd itd_bias_unit
XT4_13 trim4_drain pgate_ring vdd itd_bias_unit
XT4_14 trim4_drain pgate_ring vdd itd_bias_unit
XT4_15 trim4_drain pgate_ring vdd itd_bias_unit
XT4_16 trim4_drain pgate_ring vdd itd_bias_unit
XSW_T4 trim4_switched trim4_n trim4_drain vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XCASC_T4 vbn pcasc trim4_switched vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16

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
* pgate_ring is held at vss, not vdd, so that on enable the reference units charge it at full
* Vsg. From vdd the 1 V slew at the 1 uA of the reference would take about 2 us.
XOFF_PGATE_RING pgate_ring en_n vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_PGATE_TAIL pgate_tail en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_PCASC pcasc en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_PCASC_MID pcasc_mid en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_VBP vbp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends itd_bias

* one trim unit, the mirror device alone
* Standard-Vt L=10 at 25 nA spreads about 3.3 percent a unit, against 5 percent for an lvt
* L=8 unit, for 1.25 times the gate area on pgate_ring. Its Vsg near 1.05 V at slow and cold
* still leaves the NMOS cascode under pgate_ring in saturation.
.subckt itd_bias_unit drain gate vdd
XMIRROR drain gate vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends itd_bias_unit
