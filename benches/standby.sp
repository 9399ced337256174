standby: supply current of the whole front end after en drops inside an open window
.include $ROOT/cells/itd_frontend.spice

vdd vdd 0 {vdd}
vsup vdd vdd_ip 0
* The tones open a window from about 22 us to 35 us. en and the reference drop at 25 us,
* while the gate is high and the ring has run for about 3 us.
ven en 0 pwl(0 0 100n 0 101n {vdd} 25u {vdd} 25.001u 0)
iref vdd_ip iref pwl(0 0 100n 0 101n 1u 25u 1u 25.001u 0)
vtrim_low t_low 0 0
vtrim_high t_high 0 {vdd}

vtone_a tone_a 0 sin(0.9 0.5 5k 0 0 -39.6)
vtone_b tone_b 0 sin(0.9 0.5 5k 0 0 -63)
rin_a tone_a in_a 10k
rin_b tone_b in_b 10k
vref vref_src 0 0.9
* reference buffer output, decoupled because both comparators kick back into it
rref vref_src vref 1k
cref vref 0 10p

xfront in_a in_b vref iref en t_low t_low t_high t_high t_low t_low cmp_a cmp_b window_d idle clk vdd_ip 0
+ itd_frontend
xload_a cmp_a 0 0 vdd vdd cmp_a_load sky130_fd_sc_hd__inv_1
xload_b cmp_b 0 0 vdd vdd cmp_b_load sky130_fd_sc_hd__inv_1
xload_clk clk 0 vdd 0 0 vdd vdd q_load sky130_fd_sc_hd__dfrtp_1

.tran 1n 50u 0 50n

.control
set num_threads=1
save i(vsup) v(vdd) v(xfront.gate) v(xfront.tap)
save v(clk) v(idle) v(cmp_a) v(cmp_b) v(window_d)
save v(xfront.xring.n1) v(xfront.xring.n2) v(xfront.xring.n3) v(xfront.xring.n4) v(xfront.xring.n5) v(xfront.xring.n6)
run
let supply = v(vdd)[0]
let half = supply / 2

* the case: gate high and the ring running when en drops
meas tran gate_v find v(xfront.gate) at=24.99u
meas tran tap_rise_first when v(xfront.tap)=$&half rise=1 td=22u
meas tran tap_rise_last when v(xfront.tap)=$&half rise=11 td=22u
let ring_mhz = 10 / (tap_rise_last - tap_rise_first) / 1e6
echo "ring_mhz = $&ring_mhz"

* standby current, settled
meas tran standby_a avg i(vsup) from=40u to=50u
let front_end_na = standby_a * 1e9
echo "front_end_na = $&front_end_na"
echo "vdd_v = $&supply"

* the counter's inputs, settled
meas tran clk_v avg v(clk) from=40u to=50u
meas tran idle_v avg v(idle) from=40u to=50u
meas tran cmp_a_v avg v(cmp_a) from=40u to=50u
meas tran cmp_b_v avg v(cmp_b) from=40u to=50u
meas tran window_d_v avg v(window_d) from=40u to=50u

* every ring node near a rail, worst from 1 us after en drops
let rail_n1 = half - abs(v(xfront.xring.n1) - half)
let rail_n2 = half - abs(v(xfront.xring.n2) - half)
let rail_n3 = half - abs(v(xfront.xring.n3) - half)
let rail_n4 = half - abs(v(xfront.xring.n4) - half)
let rail_n5 = half - abs(v(xfront.xring.n5) - half)
let rail_n6 = half - abs(v(xfront.xring.n6) - half)
let rail_out = half - abs(v(xfront.tap) - half)
meas tran worst_n1 max rail_n1 from=26u to=50u
meas tran worst_n2 max rail_n2 from=26u to=50u
meas tran worst_n3 max rail_n3 from=26u to=50u
meas tran worst_n4 max rail_n4 from=26u to=50u
meas tran worst_n5 max rail_n5 from=26u to=50u
meas tran worst_n6 max rail_n6 from=26u to=50u
meas tran worst_out max rail_out from=26u to=50u
let rail_mv_n1 = worst_n1 * 1e3
let rail_mv_n2 = worst_n2 * 1e3
let rail_mv_n3 = worst_n3 * 1e3
let rail_mv_n4 = worst_n4 * 1e3
let rail_mv_n5 = worst_n5 * 1e3
let rail_mv_n6 = worst_n6 * 1e3
let rail_mv_out = worst_out * 1e3
echo "rail_mv_n1 = $&rail_mv_n1"
echo "rail_mv_n2 = $&rail_mv_n2"
echo "rail_mv_n3 = $&rail_mv_n3"
echo "rail_mv_n4 = $&rail_mv_n4"
echo "rail_mv_n5 = $&rail_mv_n5"
echo "rail_mv_n6 = $&rail_mv_n6"
echo "rail_mv_out = $&rail_mv_out"
rusage time
.endc
.end
