model, comparators: thresholds on a slow triangle, delay on the 5 kHz tone, both in the system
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

* Channel A sits above vref until the bias has settled, then crosses the falling and the rising
* threshold on ramps of 80 mV/ms, which add about 0.6 mV of the latch's lag to each threshold.
* The delays below are taken from these thresholds, so the lag only moves time between them.
vsig_a source_a 0 pwl(0 1.4 10u 1.4 12u 0.91 262u 0.89 512u 0.91)
* channel B, the 5 kHz tone at its full slope, rising through vref at 200 us
vsig_b source_b 0 sin(0.9 0.5 5k 0 0 0)
rin_a source_a in_a 10k
rin_b source_b in_b 10k
vref vref_src 0 0.9
rref vref_src vref 1k
cref vref 0 10p

xbias iref en t0 t1 t2 t3 t4 ib_a ib_b vbn vbp vdd 0 itd_bias
xcomp_a in_a vref ib_a en cmp_a vdd 0 itd_comp
xcomp_b in_b vref ib_b en cmp_b vdd 0 itd_comp
* the window gate and the counter's flops load both lines
xwindow cmp_a cmp_b 0 0 vdd vdd window sky130_fd_sc_hd__xor2_1
xdelay window 0 0 vdd vdd window_d sky130_fd_sc_hd__dlygate4sd2_1
xload_a cmp_a 0 0 vdd vdd cmp_a_load sky130_fd_sc_hd__inv_1
xload_b cmp_b 0 0 vdd vdd cmp_b_load sky130_fd_sc_hd__inv_1

.tran 1n 512u 0 50n

.control
set num_threads=1
save v(in_a) v(in_b) v(vref) v(cmp_a) v(cmp_b) v(vdd)
run
let value = v(vdd)[0]
echo "vdd_v = $&value"
wrdata comp.txt v(in_a) v(in_b) v(vref) v(cmp_a) v(cmp_b)
rusage time
.endc
.end
