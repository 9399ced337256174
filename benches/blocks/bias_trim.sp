itd_bias ring current against trim code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/itd_bias.spice
.temp 27
.param supply=1.8

* supplies, enable and reference
Vdd vdd 0 {supply}
Vss vss 0 0
Vref ref_supply 0 {supply}
Vload load_supply 0 {supply}
Ven en_source 0 PWL(0 0 100n 0 101n {supply})
Ren en_source en 1k
Iref ref_supply iref PWL(0 0 100n 0 101n 1u)

* trim pins, set from the loop below
Vtrim0 trim0_source 0 0
Vtrim1 trim1_source 0 0
Vtrim2 trim2_source 0 0
Vtrim3 trim3_source 0 0
Vtrim4 trim4_source 0 0
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k

Xbias iref en trim0 trim1 trim2 trim3 trim4 ib_a ib_b vbn vbp vdd vss itd_bias

* comparator tail diodes
Xtail_a ib_a ib_a vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail_b ib_b ib_b vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring current copy, drain held at vbn
Ecopy_n copy_n_source vss vbn vss 1
Vmeas_n copy_n_source copy_n 0
Xcopy_n copy_n vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* starving gates of ring and buffer
Xring_n load_supply vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
Xring_p vss vbp load_supply load_supply sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7

.control
set num_threads=1
* The trim level is read from vdd so that it follows the corner's supply.
op
let level = v(vdd)
setplot const
let supply_v = op1.level
destroy all
save i(Vmeas_n)
let ring_ua = vector(32)
let code = 0
while code < 32
  let rest = code
  foreach pin 0 1 2 3 4
    let level = supply_v*(rest - 2*floor(rest/2))
    alter Vtrim$pin dc = $&level
    let rest = floor(rest/2)
  end
  tran 2n 6u 0 10n
  meas tran ring_now avg i(Vmeas_n) from=5.5u to=5.9u
  let ring_ua[code] = ring_now*1e6
  destroy all
  let code = code + 1
end

* ratios, steps and straight-line error from codes 0 and 31
let ratio = ring_ua/ring_ua[12]
let step_pct = vector(31)
let step_lsb = vector(31)
let line_lsb = vector(32)
let lsb = (ring_ua[31] - ring_ua[0])/31
let code = 0
while code < 32
  let line_lsb[code] = (ring_ua[code] - ring_ua[0])/lsb - code
  if code > 0
    let step_pct[code - 1] = 100*(ring_ua[code] - ring_ua[code - 1])/ring_ua[code - 1]
    let step_lsb[code - 1] = (ring_ua[code] - ring_ua[code - 1])/lsb
  end
  let code = code + 1
end
print ring_ua ratio line_lsb
print step_pct step_lsb
let ring_12_ua = ring_ua[12]
let ratio_0 = ratio[0]
let ratio_31 = ratio[31]
let step_min_pct = minimum(step_pct)
let step_max_pct = maximum(step_pct)
let carry_step_pct = step_pct[15]
let carry_step_lsb = step_lsb[15]
let inl_lsb = maximum(abs(line_lsb))
let dnl_lsb = maximum(abs(step_lsb - 1))
print ring_12_ua ratio_0 ratio_31 step_min_pct step_max_pct carry_step_pct carry_step_lsb inl_lsb dnl_lsb
.endc
.end
