ring_freq: free-running frequency and supply current of itd_ring at code 12, fed by itd_bias
* The ring's own configuration lists only itd_ring, so bias and buffer come in as schematics.
.include $ROOT/cells/itd_bias.spice
.include $ROOT/cells/itd_buf.spice
.param code=12
.param trim_0={vdd*(code%2)} trim_1={vdd*(floor(code/2)%2)} trim_2={vdd*(floor(code/4)%2)}
+ trim_3={vdd*(floor(code/8)%2)} trim_4={vdd*(floor(code/16)%2)}

vdd vdd 0 {vdd}
vsup_ring vdd vdd_ring 0
vsup_buf vdd vdd_buf 0
ven en 0 pwl(0 0 100n 0 101n {vdd} 9u {vdd} 9.001u 0)
iref vdd iref pwl(0 0 100n 0 101n 1u 9u 1u 9.001u 0)
vtrim0 t0 0 {trim_0}
vtrim1 t1 0 {trim_1}
vtrim2 t2 0 {trim_2}
vtrim3 t3 0 {trim_3}
vtrim4 t4 0 {trim_4}

* free run from 1 us, held from 7 us, en low from 9 us
vgate gate_src 0 pwl(0 0 1u 0 1.001u {vdd} 7u {vdd} 7.001u 0)
xgate_drive gate_src 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2

xbias iref en t0 t1 t2 t3 t4 ib_a ib_b vbn vbp vdd 0 itd_bias
* comparator tails stand in as their input diodes
xdiode_a ib_a ib_a 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_b ib_b ib_b 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring gate en vbn vbp tap vdd_ring 0 itd_ring
xbuf tap en vbn vbp clk vdd_buf 0 itd_buf
* the counter's first flop loads clk
xload clk 0 vdd 0 0 vdd vdd q_load sky130_fd_sc_hd__dfrtp_1

.tran 1n 11u 0 50n

.control
set num_threads=1
save v(vdd) v(tap) i(vsup_ring) i(vsup_buf)
run
let half = v(vdd)[0] / 2

* 16 periods after the bias has settled
* They end by 5.3 us down to the row's 6.2 MHz. A slower ring would reach past the hold at 7 us,
* where the last stage's keeper can still finish an edge, so it prints no frequency and fails.
meas tran t_first when v(tap)=$&half rise=1 td=2.5u
meas tran t_last when v(tap)=$&half rise=17 td=2.5u
let freq_mhz = 16 / (t_last - t_first) / 1e6
if t_last < 6.9e-6
  echo "freq_mhz = $&freq_mhz"
else
  echo "ring_freq: the 17th rising tap crossing comes after the hold starts"
end

* supply currents over the same whole periods, then held and with en low
meas tran ring_run avg i(vsup_ring) from=$&t_first to=$&t_last
meas tran buf_run avg i(vsup_buf) from=$&t_first to=$&t_last
meas tran ring_hold avg i(vsup_ring) from=8u to=9u
meas tran ring_off avg i(vsup_ring) from=10u to=11u
let ring_ua = ring_run * 1e6
let buf_ua = buf_run * 1e6
let ring_hold_na = ring_hold * 1e9
let ring_off_na = ring_off * 1e9
echo "ring_ua = $&ring_ua"
echo "buf_ua = $&buf_ua"
echo "ring_hold_na = $&ring_hold_na"
echo "ring_off_na = $&ring_off_na"
rusage time
.endc
.end
