standby: supply current of the whole front end with en low and the reference switched off with it
.include $ROOT/cells/itd_frontend.spice

vdd vdd 0 {vdd}
vsup vdd vdd_ip 0
* enabled for a moment so every node leaves a defined state, then disabled
ven en 0 pwl(0 0 100n 0 101n {vdd} 5u {vdd} 5.001u 0)
iref vdd_ip iref pwl(0 0 100n 0 101n 1u 5u 1u 5.001u 0)
vtrim_low t_low 0 0
vtrim_high t_high 0 {vdd}

vtone_a tone_a 0 sin(0.9 0.5 5k 0 0 -27)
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

.tran 1n 30u 0 50n

.control
set num_threads=1
save i(vsup)
run
meas tran standby_a avg i(vsup) from=20u to=30u
let supply_na = standby_a * 1e9
echo "supply_na = $&supply_na"
.endc
.end
