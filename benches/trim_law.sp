trim_law: ring current at every trim code and the steps between codes
.param code=0
.param trim_0={vdd*(code%2)} trim_1={vdd*(floor(code/2)%2)} trim_2={vdd*(floor(code/4)%2)}
+ trim_3={vdd*(floor(code/8)%2)} trim_4={vdd*(floor(code/16)%2)}

vdd vdd 0 {vdd}
vhalf half_supply 0 {vdd/2}
ven en_source 0 {vdd}
ren en_source en 1k
iref vdd iref 1u
vtrim0 t0_source 0 {trim_0}
vtrim1 t1_source 0 {trim_1}
vtrim2 t2_source 0 {trim_2}
vtrim3 t3_source 0 {trim_3}
vtrim4 t4_source 0 {trim_4}
rtrim0 t0_source t0 1k
rtrim1 t1_source t1 1k
rtrim2 t2_source t2 1k
rtrim3 t3_source t3 1k
rtrim4 t4_source t4 1k

xbias iref en t0 t1 t2 t3 t4 ib_a ib_b vbn vbp vdd 0 itd_bias
xtail_a ib_a ib_a 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_b ib_b ib_b 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring current, read from one starving device with its drain near the diode's voltage
* Its own mismatch scales every code alike, so the steps in LSB do not see it.
vmeas_ring half_supply copy 0
xcopy copy vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
setplot const
let ring_ua = vector(32)
let step_lsb = vector(31)
let repeat_ua = vector(2)

* The bias holds no state, so each code is an operating point of the same sample.
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let ring_ua[code] = i(vmeas_ring)*1e6
  destroy all
  let code = code + 1
end

* code 12 once more, to show that reset kept the sample's mismatch
alterparam code = 12
reset
op
let repeat_ua[0] = i(vmeas_ring)*1e6
destroy all

* 1 LSB is one unit, the code 12 current over its 60 units
let lsb = ring_ua[12]/60
let code = 0
while code < 31
  let step_lsb[code] = (ring_ua[code + 1] - ring_ua[code])/lsb
  let code = code + 1
end

let step_max_lsb = maximum(step_lsb)
let step_min_lsb = minimum(step_lsb)
let worst = 0
let code = 0
while code < 31
  if abs(step_lsb[code] - 1) > abs(step_lsb[worst] - 1)
    let worst = code
  end
  let code = code + 1
end
let worst_step_code = worst + 1
let step_1_lsb = step_lsb[0]
let carry_lsb = step_lsb[15]
let ring_12_ua = ring_ua[12]
let ratio_0 = ring_ua[0]/ring_ua[12]
let ratio_31 = ring_ua[31]/ring_ua[12]
let repeat_ppm = 1e6*(repeat_ua[0]/ring_12_ua - 1)
print ring_ua step_lsb
echo "ring_12_ua = $&ring_12_ua"
echo "ratio_0 = $&ratio_0"
echo "ratio_31 = $&ratio_31"
echo "step_max_lsb = $&step_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "worst_step_code = $&worst_step_code"
echo "step_1_lsb = $&step_1_lsb"
echo "carry_lsb = $&carry_lsb"
echo "repeat_ppm = $&repeat_ppm"
.endc
.end
