model, glue and holds: three short windows through the whole front end, the last one halted for a while
.include $ROOT/cells/itd_frontend.spice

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

* Steps 0.5 V either side of vref through 10 kOhm open windows of 0.5 us with A leading on the
* rise, 0.4625 us with B leading on the fall, and 0.5 us with A leading, cut by halt from 6.75 to
* 6.9 us. The windows differ by about 0.3 of a ring period, so each hold keeps a different state.
* The gaps outlast the hold timer (1.32 us at fast_hot).
vin_a in_a_src 0 pwl(0 0.4 2.0u 0.4 2.02u 1.4 4.6625u 1.4 4.6825u 0.4 6.4u 0.4 6.42u 1.4)
vin_b in_b_src 0 pwl(0 0.4 2.5u 0.4 2.52u 1.4 4.2u 1.4 4.22u 0.4 6.9u 0.4 6.92u 1.4)
rin_a in_a_src in_a 10k
rin_b in_b_src in_b 10k
vref vref_src 0 0.9
rref vref_src vref 1k
cref vref 0 10p
vhalt halt_src 0 pwl(0 0 6.75u 0 6.751u {vdd} 6.9u {vdd} 6.901u 0)
xhalt_drive halt_src 0 0 vdd vdd halt sky130_fd_sc_hd__buf_2

xfront in_a in_b vref iref en t0 t1 t2 t3 t4 halt cmp_a cmp_b window_d idle clk vdd 0 itd_frontend
* counter inputs load the glue as kit flops would, and clk drives the clock-tree root
xload_clk clk 0 0 vdd vdd clk_root sky130_fd_sc_hd__clkbuf_2
xload_idle idle 0 0 vdd vdd idle_load sky130_fd_sc_hd__inv_1
xload_a cmp_a 0 0 vdd vdd cmp_a_load sky130_fd_sc_hd__inv_1
xload_b cmp_b 0 0 vdd vdd cmp_b_load sky130_fd_sc_hd__inv_1

.tran 1n 8.8u 0 50n

.control
set num_threads=1
save v(cmp_a) v(cmp_b) v(window_d) v(xfront.gate) v(halt) v(xfront.busy) v(idle) v(clk) v(vdd)
save v(xfront.xring.n1) v(xfront.xring.n2) v(xfront.xring.n3) v(xfront.xring.n4) v(xfront.xring.n5) v(xfront.xring.n6) v(xfront.tap)
run
let value = v(vdd)[0]
echo "vdd_v = $&value"
wrdata glue.txt v(cmp_a) v(cmp_b) v(window_d) v(xfront.gate) v(halt) v(xfront.busy) v(idle) v(clk) v(xfront.xring.n1) v(xfront.xring.n2) v(xfront.xring.n3) v(xfront.xring.n4) v(xfront.xring.n5) v(xfront.xring.n6) v(xfront.tap)
rusage time
.endc
.end
