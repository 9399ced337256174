itd_comp threshold mismatch, 30 fixed-seed samples
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../cells/itd_comp.spice
.temp 27
.param supply=1.8

* supplies
Vdd vdd 0 {supply}
Vss vss 0 0
Vbias bias_supply 0 {supply}

* enable and tail reference
Ven en 0 PWL(0 0 100n 0 101n {supply})
Iref bias_supply ib PWL(0 0 100n 0 101n 1u)

* slow triangle around the reference
* At 0.1 mV/us the latch trails the ramp by about 0.6 mV, the same in every sample, so the
* spread is not affected.
Vsig source 0 PWL(0 0.885 5u 0.885 305u 0.915 310u 0.915 610u 0.885)
Rsource source inp 10k
Vref inn 0 0.9

Xcomp inp inn ib en out vdd vss itd_comp

.control
set num_threads=1
let count = 30
* Failed samples keep these values and stand out in the results.
let up = 1e3*unitvec(count)
let down = 1e3*unitvec(count)
let sample = 0

while sample < count
  let seed = sample + 1
  setseed $&seed
* The netlist is read again for every sample because the first read happens before any
* seed can be set.
  mc_source
  save v(inp) v(out) v(vdd)
  tran 20n 610u 0 1u
  let half = 0.5*v(vdd)[0]
  meas tran vup find v(inp) when v(out)=half rise=1 td=5u
  meas tran vdown find v(inp) when v(out)=half fall=1 td=5u
  let up[sample] = (vup - 0.9)*1e3
  let down[sample] = (vdown - 0.9)*1e3
  let sample = sample + 1
end

* statistics, sample sigma
let middle = (up + down)/2
let width = up - down
let scale = count/(count - 1)
let vth_sigma_mv = sqrt(mean((middle - mean(middle))^2)*scale)
let vth_up_sigma_mv = sqrt(mean((up - mean(up))^2)*scale)
let vth_down_sigma_mv = sqrt(mean((down - mean(down))^2)*scale)
let offset_mean_mv = mean(middle)
let hysteresis_mean_mv = mean(width)
let hysteresis_min_mv = vecmin(width)
let hysteresis_max_mv = vecmax(width)
let failed_measures = mean((up gt 500) + (down gt 500))*count
print vth_sigma_mv vth_up_sigma_mv vth_down_sigma_mv offset_mean_mv
print hysteresis_mean_mv hysteresis_min_mv hysteresis_max_mv failed_measures
.endc
.end
