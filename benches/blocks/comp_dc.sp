itd_comp thresholds, hysteresis and supply current

* supplies, the comparator's own through its ammeter
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcomp vdd vdd_comp 0

* enable and the bench's reference current, switched off with en
Ven en 0 PWL(0 0 100n 0 101n {vdd} 1530u {vdd} 1530.001u 0)
Iref vdd iref PWL(0 0 100n 0 101n 1u 1530u 1u 1530.001u 0)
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
Xdiode_b ib_b ib_b vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input at both ends of its range, then a slow triangle around the reference
* The triangle rises and falls at 40 mV/ms. The latch trails a ramp by a lag that grows
* with the square root of the slope (about 0.4 mV here, 8 mV at the 5 kHz tone), so a
* faster ramp overstates the hysteresis.
Vsig source 0 PWL(0 0.4 10u 0.4 12u 0.885 762u 0.915 765u 1.4 775u 1.4 777u 0.915 1527u 0.885)
Rsource source inp 10k
Vref inn 0 0.9

Xcomp inp inn ib en out vdd_comp vss itd_comp

.control
set num_threads=1
save v(inp) v(out) v(vdd) v(ib) i(Vcomp)
* The triangle moves 8 uV in a 200 ns step. The thresholds read the same as with a 20 ns cap
* (7.244 against 7.245 mV at typical) for a tenth of the CPU time.
tran 20n 1570u 0 200n
let half = 0.5*v(vdd)[0]

meas tran vup find v(inp) when v(out)=half rise=1 td=12u
meas tran vdown find v(inp) when v(out)=half fall=1 td=777u
meas tran ilow avg i(Vcomp) from=5u to=10u
meas tran ihigh avg i(Vcomp) from=770u to=775u
meas tran vib avg v(ib) from=5u to=10u
meas tran ioff avg i(Vcomp) from=1550u to=1570u

let vth_up_mv = (vup - 0.9)*1e3
let vth_down_mv = (vdown - 0.9)*1e3
let hysteresis_mv = vth_up_mv - vth_down_mv
let offset_mv = (vth_up_mv + vth_down_mv)/2
let supply_low_ua = ilow*1e6
let supply_high_ua = ihigh*1e6
let supply_ua = max(supply_low_ua, supply_high_ua)
let standby_na = ioff*1e9
let ib_v = vib
print vth_up_mv vth_down_mv hysteresis_mv offset_mv
print supply_low_ua supply_high_ua supply_ua standby_na ib_v
.endc
.end
