model, ring: settled frequency and buffer delays with the gate held open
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

* The gate opens once the bias has settled and stays open.
vgate gate_src 0 pwl(0 0 1.6u 0 1.601u {vdd})
xgate_drive gate_src 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2

xbias iref en t0 t1 t2 t3 t4 ib_a ib_b vbn vbp vdd 0 itd_bias
* comparator tails stand in as their input diodes
xdiode_a ib_a ib_a 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_b ib_b ib_b 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring gate en vbn vbp tap vdd 0 itd_ring
xbuf tap en vbn vbp clk vdd 0 itd_buf
* the front end's wire estimates on gate and clk, and the counter's load
cw_gate gate 0 5f
cw_clk clk 0 3f
xload clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1

.tran 1n 3.9u 0 50n

.control
set num_threads=1
save v(tap) v(clk) v(vdd)
run
let value = v(vdd)[0]
echo "vdd_v = $&value"
wrdata ring.txt v(tap) v(clk)
rusage time
.endc
.end
