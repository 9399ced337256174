itd_comp thresholds, hysteresis and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/itd_comp.spice
.temp 27
.param supply=1.8

* supplies
Vdd vdd 0 {supply}
Vss vss 0 0
Vbias bias_supply 0 {supply}

* enable and tail reference
* The reference current is switched off with en, as the bias block does.
Ven en 0 PWL(0 0 100n 0 101n {supply} 1530u {supply} 1530.001u 0)
Iref bias_supply ib PWL(0 0 100n 0 101n 1u 1530u 1u 1530.001u 0)

* input at both ends of its range, then a slow triangle around the reference
* The triangle rises and falls at 40 mV/ms. The latch trails a ramp by a lag that grows
* with the square root of the slope (about 0.4 mV here, 8 mV at the 5 kHz tone), so a
* faster ramp overstates the hysteresis.
Vsig source 0 PWL(0 0.4 10u 0.4 12u 0.885 762u 0.915 765u 1.4 775u 1.4 777u 0.915 1527u 0.885)
Rsource source inp 10k
Vref inn 0 0.9

Xcomp inp inn ib en out vdd vss itd_comp

.control
set num_threads=1
save v(inp) v(out) v(vdd) v(ib) i(Vdd)
tran 20n 1570u
let half = 0.5*v(vdd)[0]

meas tran vup find v(inp) when v(out)=half rise=1 td=12u
meas tran vdown find v(inp) when v(out)=half fall=1 td=777u
meas tran ilow avg i(Vdd) from=5u to=10u
meas tran ihigh avg i(Vdd) from=770u to=775u
meas tran vib avg v(ib) from=5u to=10u
meas tran ioff avg i(Vdd) from=1550u to=1570u

let vth_up_mv = (vup - 0.9)*1e3
let vth_down_mv = (vdown - 0.9)*1e3
let hysteresis_mv = vth_up_mv - vth_down_mv
let offset_mv = (vth_up_mv + vth_down_mv)/2
let supply_low_ua = -ilow*1e6
let supply_high_ua = -ihigh*1e6
let supply_ua = max(supply_low_ua, supply_high_ua)
let standby_na = -ioff*1e9
let ib_v = vib
print vth_up_mv vth_down_mv hysteresis_mv offset_mv
print supply_low_ua supply_high_ua supply_ua standby_na ib_v
.endc
.end
