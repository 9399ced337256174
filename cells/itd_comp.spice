* itd_comp hysteretic comparator

.subckt itd_comp inp inn ib en out vdd vss

* tail mirror
* L=4 keeps the tail current close to ib across vds
XMB1 ib ib vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 120 um2 a device for 0.7 mV offset sigma, W/L of 7.5 keeps it in weak inversion
XM1 left inp tail vss sky130_fd_pr__nfet_01v8_lvt L=4 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2 right inn tail vss sky130_fd_pr__nfet_01v8_lvt L=4 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* diode loads
* Low-threshold PMOS because a standard pfet_01v8 diode takes 1.2 V at 0.5 uA and leaves
* the input pair no drain headroom at 1.62 V and -20 C. W/L of 0.1 gives a large overdrive,
* so the load mismatch reaches the input divided by about five. A longer L lowers that
* further but adds node capacitance, and that capacitance sets the delay.
XMD1 left left vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMD2 right right vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* cross-coupled pair
* W ratio 1.3 to the diodes sets the hysteresis at 2 n kT/q ln(1.3), about 15 mV
XMX1 left right vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1.04 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
XMX2 right left vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1.04 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66

* push-pull output
* about half-width copies of the diodes, so the output branch carries about 0.5 uA
XMO1 pushpull left vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO2 mirror right vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4 pushpull mirror vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* squaring inverters
* High-threshold PMOS as in the kit's logic cells, because pfet_01v8 at L=0.15 leaks about
* 50 nA/um at ff and 85 C.
XMS1 square pushpull vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 square pushpull vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS3 out square vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMS4 out square vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* enable
XME1 enable_n en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME2 enable_n en vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Both mirrors are off with en low, so pushpull is pulled low here to keep the first
* inverter out of its crowbar region.
XME3 pushpull enable_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L=1 keeps its leakage off the tail reference while en is high
XME4 ib enable_n vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Pull both load nodes to vdd with en low. Left to themselves they creep up through the
* diodes in weak inversion and keep drawing nanoamps for hundreds of microseconds.
* High threshold and L=0.5 keep their leakage into the loads in the picoamps while en is high.
XME5 left en vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME6 right en vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
Cw1 tail vss 1.5f
Cw2 left vss 1.5f
Cw3 right vss 1.5f
Cw4 mirror vss 1.5f
Cw5 pushpull vss 1.5f
Cw6 square vss 1.5f
Cw7 enable_n vss 1.5f
Cw8 ib vss 1.5f

.ends itd_comp
