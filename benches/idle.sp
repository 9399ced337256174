idle: fourteen windows closed at phases spread over a ring period, window_d to the first clk edge, last clk edge to idle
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

* Channel A steps 0.5 V either side of vref through 10 kOhm. Each window lasts 11 ns more than
* the one before, which moves the closing phase by 14 steps of 11 ns, a whole period down to
* 6.5 MHz. Windows of 0.4 us keep the ring's running time short, and gaps of at least 1.65 us
* outlast the hold timer (1.32 us at fast_hot).
vin_a in_a_src 0 pwl(0 0.4 3.000u 0.4 3.020u 1.4 3.400u 1.4 3.420u 0.4 5.200u 0.4 5.220u 1.4
+ 5.611u 1.4 5.631u 0.4 7.400u 0.4 7.420u 1.4 7.822u 1.4 7.842u 0.4 9.600u 0.4 9.620u 1.4
+ 10.033u 1.4 10.053u 0.4 11.800u 0.4 11.820u 1.4 12.244u 1.4 12.264u 0.4 14.000u 0.4
+ 14.020u 1.4 14.455u 1.4 14.475u 0.4 16.200u 0.4 16.220u 1.4 16.666u 1.4 16.686u 0.4
+ 18.400u 0.4 18.420u 1.4 18.877u 1.4 18.897u 0.4 20.600u 0.4 20.620u 1.4 21.088u 1.4
+ 21.108u 0.4 22.800u 0.4 22.820u 1.4 23.299u 1.4 23.319u 0.4 25.000u 0.4 25.020u 1.4
+ 25.510u 1.4 25.530u 0.4 27.200u 0.4 27.220u 1.4 27.721u 1.4 27.741u 0.4 29.400u 0.4
+ 29.420u 1.4 29.932u 1.4 29.952u 0.4 31.600u 0.4 31.620u 1.4 32.143u 1.4 32.163u 0.4)
vin_b in_b_src 0 0.4
rin_a in_a_src in_a 10k
rin_b in_b_src in_b 10k
vref vref_src 0 0.9
rref vref_src vref 1k
cref vref 0 10p

xfront in_a in_b vref iref en t0 t1 t2 t3 t4 0 cmp_a cmp_b window_d idle clk vdd 0 itd_frontend
* counter inputs load the glue as kit flops would, and clk drives the clock-tree root
xload_clk clk 0 0 vdd vdd clk_root sky130_fd_sc_hd__clkbuf_2
xload_idle idle 0 0 vdd vdd idle_load sky130_fd_sc_hd__inv_1
xload_a cmp_a 0 0 vdd vdd cmp_a_load sky130_fd_sc_hd__inv_1
xload_b cmp_b 0 0 vdd vdd cmp_b_load sky130_fd_sc_hd__inv_1

.tran 1n 34.5u 0 50n

.control
set num_threads=1
save v(xfront.gate) v(clk) v(idle) v(window_d) v(vdd)
run
let value = v(vdd)[0]
echo "vdd_v = $&value"
wrdata idle.txt v(xfront.gate) v(clk) v(idle) v(window_d)
rusage time
.endc
.end
