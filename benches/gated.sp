gated: ten 4.000 us gates, 1 us apart, against the settled frequency of the same ring
.param code=12
.param trim_0={vdd*(code%2)} trim_1={vdd*(floor(code/2)%2)} trim_2={vdd*(floor(code/4)%2)}
+ trim_3={vdd*(floor(code/8)%2)} trim_4={vdd*(floor(code/16)%2)}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 100n 0 101n {vdd})
iref vdd iref pwl(0 0 100n 0 101n 1u)
vtrim0 t0 0 {trim_0}
vtrim1 t1 0 {trim_1}
vtrim2 t2 0 {trim_2}
vtrim3 t3 0 {trim_3}
vtrim4 t4 0 {trim_4}

* Free run from 1 to 6 us gives the settled frequency, then ten gates from 8 us on. Rise and fall
* both take 1 ns and start 4.000 us apart, so each gate is 4.000 us wide at mid-supply.
vgate gate_src 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0
+ 8u 0 8.001u {vdd} 12u {vdd} 12.001u 0
+ 13u 0 13.001u {vdd} 17u {vdd} 17.001u 0
+ 18u 0 18.001u {vdd} 22u {vdd} 22.001u 0
+ 23u 0 23.001u {vdd} 27u {vdd} 27.001u 0
+ 28u 0 28.001u {vdd} 32u {vdd} 32.001u 0
+ 33u 0 33.001u {vdd} 37u {vdd} 37.001u 0
+ 38u 0 38.001u {vdd} 42u {vdd} 42.001u 0
+ 43u 0 43.001u {vdd} 47u {vdd} 47.001u 0
+ 48u 0 48.001u {vdd} 52u {vdd} 52.001u 0
+ 53u 0 53.001u {vdd} 57u {vdd} 57.001u 0)
xgate_drive gate_src 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2

xbias iref en t0 t1 t2 t3 t4 ib_a ib_b vbn vbp vdd 0 itd_bias
* comparator tails stand in as their input diodes
xdiode_a ib_a ib_a 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_b ib_b ib_b 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring gate en vbn vbp tap vdd 0 itd_ring
xbuf tap en vbn vbp clk vdd 0 itd_buf
* clk drives the routed counter's clock-tree root
xload clk 0 0 vdd vdd clk_root sky130_fd_sc_hd__clkbuf_2
.tran 1n 58u 0 50n

.control
set num_threads=1
save v(clk) v(gate) v(vdd)
run
let value = v(vdd)[0]
echo "vdd_v = $&value"
wrdata clk.txt v(clk)
wrdata gate.txt v(gate)
rusage time
.endc
.end
