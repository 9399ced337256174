itd_comp propagation delay and output edges with sine input
.param frequency=5k

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* enable and the bench's reference current
Ven en 0 PWL(0 0 100n 0 101n {vdd})
Iref vdd iref PWL(0 0 100n 0 101n 1u)
* bias block at code 12 feeds both tails, as in the front end
.param code=12
.param trim_0={vdd*(code%2)} trim_1={vdd*(floor(code/2)%2)} trim_2={vdd*(floor(code/4)%2)}
+ trim_3={vdd*(floor(code/8)%2)} trim_4={vdd*(floor(code/16)%2)}
vtrim0 t0 0 {trim_0}
vtrim1 t1 0 {trim_1}
vtrim2 t2 0 {trim_2}
vtrim3 t3 0 {trim_3}
vtrim4 t4 0 {trim_4}
Xbias iref en t0 t1 t2 t3 t4 ib ib_b vbn vbp vdd vss itd_bias
* the second tail and the ring current into diodes, as their loads would take them
Xdiode_b ib_b ib_b vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1 Vpp channel tone, starting at its minimum
Vsig source 0 SIN(0.9 0.5 {frequency} 0 0 -90)
Rsource source inp 10k
Vref inn 0 0.9

Xcomp inp inn ib en out vdd vss itd_comp

* XOR input as load
Xxor out vss vss vss vdd vdd window sky130_fd_sc_hd__xor2_1

.control
set num_threads=1
save v(source) v(inp) v(out) v(vdd)

* 5 kHz, second rising and first falling crossing
* The project's tolerances (reltol=1e-4 trtol=1) give the output edges steps of their own.
tran 1n 300u 0 20n
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran tin_rise when v(source)=0.9 rise=1 td=200u
meas tran tout_rise when v(out)=half rise=1 td=200u
meas tran tin_fall when v(source)=0.9 fall=1 td=100u
meas tran tout_fall when v(out)=half fall=1 td=100u
meas tran vtrip_rise find v(inp) when v(out)=half rise=1 td=200u
meas tran vtrip_fall find v(inp) when v(out)=half fall=1 td=100u
meas tran trise trig v(out) val=low rise=1 td=200u targ v(out) val=high rise=1 td=200u
meas tran tfall trig v(out) val=high fall=1 td=100u targ v(out) val=low fall=1 td=100u
let delay_rise_ns = (tout_rise - tin_rise)*1e9
let delay_fall_ns = (tout_fall - tin_fall)*1e9
let vtrip_rise_mv = (vtrip_rise - 0.9)*1e3
let vtrip_fall_mv = (vtrip_fall - 0.9)*1e3
meas tran high_min min v(out) from=60u to=140u
meas tran low_max max v(out) from=160u to=240u
let rise_ns = trise*1e9
let fall_ns = tfall*1e9
let high_min_v = high_min
let low_max_v = low_max
print delay_rise_ns delay_fall_ns vtrip_rise_mv vtrip_fall_mv rise_ns fall_ns
print high_min_v low_max_v

* 1 kHz, same crossings
alterparam frequency=1k
reset
tran 1n 1300u 0 50n
let half = 0.5*v(vdd)[0]
meas tran tin_rise_1k when v(source)=0.9 rise=1 td=1000u
meas tran tout_rise_1k when v(out)=half rise=1 td=1000u
meas tran tin_fall_1k when v(source)=0.9 fall=1 td=500u
meas tran tout_fall_1k when v(out)=half fall=1 td=500u
meas tran vtrip_rise_1k find v(inp) when v(out)=half rise=1 td=1000u
meas tran vtrip_fall_1k find v(inp) when v(out)=half fall=1 td=500u
let delay_rise_1k_ns = (tout_rise_1k - tin_rise_1k)*1e9
let delay_fall_1k_ns = (tout_fall_1k - tin_fall_1k)*1e9
let vtrip_rise_1k_mv = (vtrip_rise_1k - 0.9)*1e3
let vtrip_fall_1k_mv = (vtrip_fall_1k - 0.9)*1e3
print delay_rise_1k_ns delay_fall_1k_ns vtrip_rise_1k_mv vtrip_fall_1k_mv
.endc
.end
