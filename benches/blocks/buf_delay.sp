buf_delay: itd_buf delay from a ring-like tap edge to clk, at the ring's bias current

vdd vdd 0 {vdd}

* enable
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* ring bias, 1.5 uA into the ring's diodes
iring_n vdd vbn pwl(0 0 100n 0 101n 1.5u)
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
iring_p vbp 0 pwl(0 0 100n 0 101n 1.5u)
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap from one ring stage
* The ring's starved inverter with its gate switches held on and its node capacitors, switched
* by a kit buffer, so the tap slews as fast as I_ring charges a ring node. A minimum inverter
* stands for the next stage's input.
vstep step_src 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
xstep step_src 0 0 vdd vdd step sky130_fd_sc_hd__buf_1
xps ps vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpg pg 0 ps vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi tap step pg vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni tap step ng 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng ng vdd ns 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns ns vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn 0 tap 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
xcp vdd tap vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.965 nf=1 ad=0.2799 as=0.2799 pd=2.51 ps=2.51
xnext_p next tap vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnext_n next tap 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer and the counter's clock pin
xbuf tap en vbn vbp clk vdd 0 itd_buf
xload clk 0 vdd 0 0 vdd vdd q_load sky130_fd_sc_hd__dfrtp_1

.tran 0.1n 3u 0 5n

.control
set num_threads=1
save v(vdd) v(tap) v(clk)
run
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9

* tap falls at 1 us and rises at 2 us; clk follows the inverted tap
meas tran tap_fall_at when v(tap)=$&half fall=1 td=0.9u
meas tran clk_rise_at when v(clk)=$&half rise=1 td=0.9u
meas tran tap_rise_at when v(tap)=$&half rise=1 td=1.9u
meas tran clk_fall_at when v(clk)=$&half fall=1 td=1.9u
meas tran tap_fall trig v(tap) val=$&high fall=1 td=0.9u targ v(tap) val=$&low fall=1 td=0.9u
meas tran tap_rise trig v(tap) val=$&low rise=1 td=1.9u targ v(tap) val=$&high rise=1 td=1.9u
meas tran clk_rise trig v(clk) val=$&low rise=1 td=0.9u targ v(clk) val=$&high rise=1 td=0.9u
meas tran clk_fall trig v(clk) val=$&high fall=1 td=1.9u targ v(clk) val=$&low fall=1 td=1.9u

* named by the tap's edge
let delay_fall_ns = (clk_rise_at - tap_fall_at) * 1e9
let delay_rise_ns = (clk_fall_at - tap_rise_at) * 1e9
let delay_ns = (delay_fall_ns + delay_rise_ns) / 2 + abs(delay_fall_ns - delay_rise_ns) / 2
let tap_fall_ns = tap_fall * 1e9
let tap_rise_ns = tap_rise * 1e9
let clk_fall_ns = clk_fall * 1e9
let clk_rise_ns = clk_rise * 1e9
echo "delay_ns = $&delay_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "tap_rise_ns = $&tap_rise_ns"
echo "tap_fall_ns = $&tap_fall_ns"
echo "clk_rise_ns = $&clk_rise_ns"
echo "clk_fall_ns = $&clk_fall_ns"
rusage time
.endc
.end
