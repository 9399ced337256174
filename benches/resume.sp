resume: gate opened from ten hold phases spread over one ring period
.param code=12
.param trim_0={vdd*(code%2)} trim_1={vdd*(floor(code/2)%2)} trim_2={vdd*(floor(code/4)%2)}
+ trim_3={vdd*(floor(code/8)%2)} trim_4={vdd*(floor(code/16)%2)}

vdd vdd 0 {vdd}
vsup_buf vdd vdd_buf 0
ven en 0 pwl(0 0 100n 0 101n {vdd})
iref vdd iref pwl(0 0 100n 0 101n 1u)
vtrim0 t0 0 {trim_0}
vtrim1 t1 0 {trim_1}
vtrim2 t2 0 {trim_2}
vtrim3 t3 0 {trim_3}
vtrim4 t4 0 {trim_4}

* After the first run each run lasts two periods and a tenth of the 125 ns period, so the ten
* holds step through one period at 8 MHz. Two periods bring every node through a whole
* transition again before the next hold, and the short runs keep the ring's running time low.
vgate gate_src 0 pwl(0.0000u 0 1.0000u 0 1.0010u {vdd} 3.0000u {vdd}
+ 3.0010u 0 5.0010u 0 5.0020u {vdd} 5.2645u {vdd}
+ 5.2655u 0 7.2655u 0 7.2665u {vdd} 7.5290u {vdd}
+ 7.5300u 0 9.5300u 0 9.5310u {vdd} 9.7935u {vdd}
+ 9.7945u 0 11.7945u 0 11.7955u {vdd} 12.0580u {vdd}
+ 12.0590u 0 14.0590u 0 14.0600u {vdd} 14.3225u {vdd}
+ 14.3235u 0 16.3235u 0 16.3245u {vdd} 16.5870u {vdd}
+ 16.5880u 0 18.5880u 0 18.5890u {vdd} 18.8515u {vdd}
+ 18.8525u 0 20.8525u 0 20.8535u {vdd} 21.1160u {vdd}
+ 21.1170u 0 23.1170u 0 23.1180u {vdd} 23.3805u {vdd}
+ 23.3815u 0 25.3815u 0 25.3825u {vdd} 25.6450u {vdd}
+ 25.6460u 0)
xgate_drive gate_src 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2

xbias iref en t0 t1 t2 t3 t4 ib_a ib_b vbn vbp vdd 0 itd_bias
xdiode_a ib_a ib_a 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_b ib_b ib_b 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring gate en vbn vbp tap vdd 0 itd_ring
xbuf tap en vbn vbp clk vdd_buf 0 itd_buf
xload clk 0 vdd 0 0 vdd vdd q_load sky130_fd_sc_hd__dfrtp_1

.tran 1n 26.2u 0 50n

.control
set num_threads=1
save v(gate) i(vsup_buf) v(vdd) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.n4) v(xring.n5) v(xring.n6) v(tap)
run
let value = v(vdd)[0]
echo "vdd_v = $&value"
wrdata resume.txt v(gate) i(vsup_buf) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.n4) v(xring.n5) v(xring.n6) v(tap)
.endc
.end
