idle: ten windows closed at phases spread over a ring period, gate fall, last clk edge and idle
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

* Channel A steps 0.5 V either side of vref through 10 kOhm. Each window lasts 14 ns more
* than the one before, about a tenth of a ring period, so the ten closings spread over one period.
vin_a in_a_src 0 pwl(0 0.4 4.000u 0.4 4.020u 1.4 5.000u 1.4 5.020u 0.4 6.500u 0.4 6.520u 1.4
+ 7.514u 1.4 7.534u 0.4 9.000u 0.4 9.020u 1.4 10.028u 1.4 10.048u 0.4 11.500u 0.4 11.520u 1.4
+ 12.542u 1.4 12.562u 0.4 14.000u 0.4 14.020u 1.4 15.056u 1.4 15.076u 0.4 16.500u 0.4 16.520u 1.4
+ 17.570u 1.4 17.590u 0.4 19.000u 0.4 19.020u 1.4 20.084u 1.4 20.104u 0.4 21.500u 0.4 21.520u 1.4
+ 22.598u 1.4 22.618u 0.4 24.000u 0.4 24.020u 1.4 25.112u 1.4 25.132u 0.4 26.500u 0.4 26.520u 1.4
+ 27.626u 1.4 27.646u 0.4)
vin_b in_b_src 0 0.4
rin_a in_a_src in_a 10k
rin_b in_b_src in_b 10k
vref vref_src 0 0.9
rref vref_src vref 1k
cref vref 0 10p

xfront in_a in_b vref iref en t0 t1 t2 t3 t4 0 cmp_a cmp_b window_d idle clk vdd 0 itd_frontend
* counter inputs load the glue as kit flops would
xload_clk clk 0 vdd 0 0 vdd vdd q_load sky130_fd_sc_hd__dfrtp_1
xload_idle idle 0 0 vdd vdd idle_load sky130_fd_sc_hd__inv_1
xload_a cmp_a 0 0 vdd vdd cmp_a_load sky130_fd_sc_hd__inv_1
xload_b cmp_b 0 0 vdd vdd cmp_b_load sky130_fd_sc_hd__inv_1

.tran 1n 29.5u 0 50n

.control
set num_threads=1
save v(xfront.gate) v(clk) v(idle) v(vdd)
run
let value = v(vdd)[0]
echo "vdd_v = $&value"
wrdata idle.txt v(xfront.gate) v(clk) v(idle)
.endc
.end
