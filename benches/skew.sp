skew: both channels fed the same 1 kHz tone, output timing difference at the rising crossing
.param tone=1k first=10u
.param phase={-360*tone*first}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 100n 0 101n {vdd})
iref vdd iref pwl(0 0 100n 0 101n 1u)

* untrimmed: code 12, the typical code
vtrim_low t_low 0 0
vtrim_high t_high 0 {vdd}

* one tone, two 10 kOhm sources
vtone tone_src 0 sin(0.9 0.5 {tone} 0 0 {phase})
rin_a tone_src in_a 10k
rin_b tone_src in_b 10k
* reference buffer output, decoupled because both comparators kick back into it
vref vref_src 0 0.9
rref vref_src vref 1k
cref vref 0 10p

xbias iref en t_low t_low t_high t_high t_low ib_a ib_b vbn vbp vdd 0 itd_bias
xcomp_a in_a vref ib_a en cmp_a vdd 0 itd_comp
xcomp_b in_b vref ib_b en cmp_b vdd 0 itd_comp
* the window gate and the counter's flops load the comparator lines
xwindow cmp_a cmp_b 0 0 vdd vdd window sky130_fd_sc_hd__xor2_1
xload_a cmp_a 0 0 vdd vdd cmp_a_load sky130_fd_sc_hd__inv_1
xload_b cmp_b 0 0 vdd vdd cmp_b_load sky130_fd_sc_hd__inv_1

.tran 20n {first+8u}

.control
set num_threads=1
save v(cmp_a) v(cmp_b) v(vdd)
run
let half = v(vdd)[0] / 2
meas tran skew_s trig v(cmp_a) val=$&half rise=1 targ v(cmp_b) val=$&half rise=1
let skew_us = skew_s * 1e6
echo "skew_us = $&skew_us"
rusage time
.endc
.end
