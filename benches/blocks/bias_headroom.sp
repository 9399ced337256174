itd_bias output compliance over the load voltages

* supplies, enable, code 31 for the largest array current
* DC sweeps hold en high throughout, because a compliance check has no state to start from.
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vtrim trim_high 0 {vdd}
Iref vdd iref 1u

* Each output is held by a swept source in turn and its current read from the source.
Vib_a ib_a 0 0.6
Vib_b ib_b 0 0.6
Vvbn vbn 0 0.7
Vvbp vbp 0 0.6

Xbias iref en trim_high trim_high trim_high trim_high trim_high ib_a ib_b vbn vbp vdd vss itd_bias

.control
set num_threads=1
save all @m.xbias.xdiode_n.msky130_fd_pr__nfet_01v8[id] @m.xbias.xcopy_n.msky130_fd_pr__nfet_01v8[id]
* tail output over 0.3 to 1.5 V
dc Vib_a 0.3 1.5 0.005
let ib_ua = i(Vib_a)*1e6
meas dc ib_low find ib_ua at=0.35
meas dc ib_mid find ib_ua at=0.6
meas dc ib_high find ib_ua at=0.8
let ib_droop_pct = 100*(1 - min(ib_low, ib_high)/ib_mid)
let ib_limit = 0.99*ib_mid
meas dc ib_edge_v when ib_ua=$&ib_limit fall=1
print ib_low ib_mid ib_high ib_droop_pct ib_edge_v

* array output over 0.4 to 1.9 V
* The forced vbn also feeds the vbn diode, so its current is added back.
dc Vvbn 0.4 1.9 0.005
let array_ua = (i(Vvbn) + @m.xbias.xdiode_n.msky130_fd_pr__nfet_01v8[id])*1e6
meas dc array_low find array_ua at=0.5
meas dc array_mid find array_ua at=0.65
meas dc array_high find array_ua at=0.8
let array_droop_pct = 100*(1 - min(array_low, array_high)/array_mid)
let array_limit = 0.99*array_mid
meas dc array_edge_v when array_ua=$&array_limit fall=1
print array_low array_mid array_high array_droop_pct array_edge_v

* vbp copy over its diode range, vbn held at 0.7 V
dc Vvbp 0.3 1.4 0.01
* The zero term gives the device current the sweep as its scale, which meas needs.
let copy_ua = 1e6*(0*i(Vvbp) + @m.xbias.xcopy_n.msky130_fd_pr__nfet_01v8[id])
meas dc copy_low find copy_ua at=0.35
meas dc copy_mid find copy_ua at=0.6
meas dc copy_high find copy_ua at=0.9
let copy_spread_pct = 100*(copy_high - copy_low)/copy_mid
print copy_low copy_mid copy_high copy_spread_pct
.endc
.end
