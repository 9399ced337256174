ring_gated: clk count over ten 4 us gates against the settled frequency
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
Ven en_src 0 pwl(0 0 100n 0 101n {supply})
Ren en_src en_a 1k
Xen_buf en_a 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2

* gate: pre-run, ten 4 us gates, post-run
Vgate gate_src 0 pwl(0n 0 150n 0 151n {supply} 1200n {supply} 1201n 0 2200n 0 2201n {supply} 6200n {supply} 6201n 0 7200n 0 7201n {supply} 11200n {supply} 11201n 0 12200n 0 12201n {supply} 16200n {supply} 16201n 0 17200n 0 17201n {supply} 21200n {supply} 21201n 0 22200n 0 22201n {supply} 26200n {supply} 26201n 0 27200n 0 27201n {supply} 31200n {supply} 31201n 0 32200n 0 32201n {supply} 36200n {supply} 36201n 0 37200n 0 37201n {supply} 41200n {supply} 41201n 0 42200n 0 42201n {supply} 46200n {supply} 46201n 0 47200n 0 47201n {supply} 51200n {supply} 51201n 0 52200n 0 52201n {supply})
Rgate gate_src gate_a 1k
Xgate_buf gate_a 0 0 vdd_logic vdd_logic gate sky130_fd_sc_hd__buf_2

* free-running copy for the settled frequency, held once measured
Vgate_ref gate_ref_src 0 pwl(0n 0 150n 0 151n {supply} 3600n {supply} 3601n 0)
Rgate_ref gate_ref_src gate_ref_a 1k
Xgate_ref_buf gate_ref_a 0 0 vdd_logic vdd_logic gate_ref sky130_fd_sc_hd__buf_2

* bias diodes, switched off with en
Iring_n vdd_bias vbn pwl(0 0 100n 0 101n {iring})
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbn vbn 0 200f
Iring_p vbp 0 pwl(0 0 100n 0 101n {iring})
XDP vbp vbp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbp vbp vdd_bias 200f
Sn vbn 0 0 en sw_off
Sp vbp vdd_bias 0 en sw_off

* bias diodes for copy _ref, switched off with en
Iring_n_ref vdd_bias vbn_ref pwl(0 0 100n 0 101n {iring})
XDN_ref vbn_ref vbn_ref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbn_ref vbn_ref 0 200f
Iring_p_ref vbp_ref 0 pwl(0 0 100n 0 101n {iring})
XDP_ref vbp_ref vbp_ref vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbp_ref vbp_ref vdd_bias 200f
Sn_ref vbn_ref 0 0 en sw_off
Sp_ref vbp_ref vdd_bias 0 en sw_off

* ring and buffer
Xring gate en vbn vbp tap vdd_ring 0 itd_ring
Xbuf tap en vbn vbp clk vdd_buf 0 itd_buf
Xload_inv clk 0 0 vdd_logic vdd_logic clk_b sky130_fd_sc_hd__inv_1
Xload_ff clk 0 vdd_logic 0 0 vdd_logic vdd_logic clk_q sky130_fd_sc_hd__dfrtp_1

* ring and buffer copy _ref
Xring_ref gate_ref en vbn_ref vbp_ref tap_ref vdd_ring 0 itd_ring
Xbuf_ref tap_ref en vbn_ref vbp_ref clk_ref vdd_buf 0 itd_buf
Xload_inv_ref clk_ref 0 0 vdd_logic vdd_logic clk_ref_b sky130_fd_sc_hd__inv_1
Xload_ff_ref clk_ref 0 vdd_logic 0 0 vdd_logic vdd_logic clk_ref_q sky130_fd_sc_hd__dfrtp_1
.control
set num_threads=1
save gate clk tap_ref
tran 1n 53.5u

* settled frequency
meas tran t_first when v(tap_ref)=0.9 rise=1 td=1.1u
meas tran t_last when v(tap_ref)=0.9 rise=17 td=1.1u
let freq_mhz = 16/(t_last - t_first)/1e6

* gate edges of the pre-run and post-run
meas tran t_close when v(gate)=0.9 fall=1
meas tran t_open when v(gate)=0.9 rise=1 td=52180n

* walk the clk edges
let k = 1
let before = 0
let after = 0
let edges = 0
let last = 0
while k < 1000
  meas tran t_edge when v(clk)=0.9 rise=$&k
  if t_edge <= last
    break
  end
  let last = t_edge
  if t_edge < t_close
    let before = t_edge
    let edges = 0
  else
    let edges = edges + 1
    if t_edge > t_open
      let after = t_edge
      break
    end
  end
  let k = k + 1
end

let ring_us = (t_close - before + 40e-6 + after - t_open)*1e6
let expected = ring_us*freq_mhz
let count_error = edges - expected
print freq_mhz edges expected count_error
.endc
.end
