ring_freq: free-running frequency and supply current of itd_ring with itd_buf
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/itd_ring.spice
.include ../../cells/itd_buf.spice
.temp 27
.param supply=1.8 iring=1.5u

* supplies
Vbias vdd_bias 0 {supply}
Vring vdd_ring 0 {supply}
Vbuf vdd_buf 0 {supply}
Vlogic vdd_logic 0 {supply}
.model sw_off sw vt=0.9 vh=0.1 ron=100 roff=1e13

* enable
Ven en_src 0 pwl(0 0 100n 0 101n {supply} 5.5u {supply} 5.501u 0)
Ren en_src en_a 1k
Xen_buf en_a 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2

* gate open from 150 ns, held from 3.5 us
Vgate gate_src 0 pwl(0n 0 150n 0 151n {supply} 3500n {supply} 3501n 0)
Rgate gate_src gate_a 1k
Xgate_buf gate_a 0 0 vdd_logic vdd_logic gate sky130_fd_sc_hd__buf_2

* bias diodes, switched off with en
Iring_n vdd_bias vbn pwl(0 0 100n 0 101n {iring} 5.5u {iring} 5.501u 0)
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbn vbn 0 200f
Iring_p vbp 0 pwl(0 0 100n 0 101n {iring} 5.5u {iring} 5.501u 0)
XDP vbp vbp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbp vbp vdd_bias 200f
Sn vbn 0 0 en sw_off
Sp vbp vdd_bias 0 en sw_off

* ring and buffer
Xring gate en vbn vbp tap vdd_ring 0 itd_ring
Xbuf tap en vbn vbp clk vdd_buf 0 itd_buf
Xload_inv clk 0 0 vdd_logic vdd_logic clk_b sky130_fd_sc_hd__inv_1
Xload_ff clk 0 vdd_logic 0 0 vdd_logic vdd_logic clk_q sky130_fd_sc_hd__dfrtp_1
.control
set num_threads=1
save tap clk vring#branch vbuf#branch
tran 1n 7.5u

* frequency over 16 periods after 1 us of running
meas tran t_first when v(tap)=0.9 rise=1 td=1.1u
meas tran t_last when v(tap)=0.9 rise=17 td=1.1u
let freq_mhz = 16/(t_last - t_first)/1e6

* clk edges after the tap
meas tran tap_rise when v(tap)=0.9 rise=4 td=1.1u
meas tran clk_rise_at when v(clk)=0.9 rise=1 td=$&tap_rise
meas tran tap_fall when v(tap)=0.9 fall=4 td=1.1u
meas tran clk_fall_at when v(clk)=0.9 fall=1 td=$&tap_fall
let delay_rise = clk_rise_at - tap_rise
let delay_fall = clk_fall_at - tap_fall
meas tran clk_rise trig v(clk) val=0.18 rise=4 td=1.1u targ v(clk) val=1.62 rise=4 td=1.1u
meas tran clk_fall trig v(clk) val=1.62 fall=4 td=1.1u targ v(clk) val=0.18 fall=4 td=1.1u
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let clk_rise_ns = clk_rise*1e9
let clk_fall_ns = clk_fall*1e9

* supply current: running, held, en low
meas tran ring_run avg vring#branch from=1.2u to=3.2u
meas tran buf_run avg vbuf#branch from=1.2u to=3.2u
meas tran ring_hold avg vring#branch from=4.0u to=5.0u
meas tran buf_hold avg vbuf#branch from=4.0u to=5.0u
meas tran ring_off avg vring#branch from=6.5u to=7.5u
meas tran buf_off avg vbuf#branch from=6.5u to=7.5u
let run_ua = -(ring_run + buf_run)*1e6
let ring_run_ua = -ring_run*1e6
let buf_run_ua = -buf_run*1e6
let hold_ua = -(ring_hold + buf_hold)*1e6
let off_na = -(ring_off + buf_off)*1e9
print freq_mhz delay_rise_ns delay_fall_ns clk_rise_ns clk_fall_ns
print run_ua ring_run_ua buf_run_ua hold_ua off_na
.endc
.end
