itd_bias currents, voltages, settling and standby
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/itd_bias.spice
.temp 27
.param supply=1.8

* supplies
* The block has vdd to itself. Reference and ring loads sit on their own supplies.
Vdd vdd 0 {supply}
Vss vss 0 0
Vref ref_supply 0 {supply}
Vload load_supply 0 {supply}

* enable, trim code 12 and reference
* The reference current follows en, as the chip's own reference does.
Ven en_source 0 PWL(0 0 100n 0 101n {supply} 8u {supply} 8.001u 0)
Ren en_source en 1k
Iref ref_supply iref PWL(0 0 100n 0 101n 1u 8u 1u 8.001u 0)
Vcode1 code_high 0 {supply}
Vcode0 code_low 0 0
Rtrim0 code_low trim0 1k
Rtrim1 code_low trim1 1k
Rtrim2 code_high trim2 1k
Rtrim3 code_high trim3 1k
Rtrim4 code_low trim4 1k

Xbias iref en trim0 trim1 trim2 trim3 trim4 ib_a ib_b vbn vbp vdd vss itd_bias

* comparator tail diodes
Vmeas_a ib_a tail_a 0
Xtail_a tail_a tail_a vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vmeas_b ib_b tail_b 0
Xtail_b tail_b tail_b vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring current copies
* Each copy has its drain held at its diode's voltage, so it carries the diode current.
Ecopy_n copy_n_source vss vbn vss 1
Vmeas_n copy_n_source copy_n 0
Xcopy_n copy_n vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ecopy_p copy_p_source vss vbp vss 1
Vmeas_p copy_p copy_p_source 0
Xcopy_p copy_p vbp load_supply load_supply sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* starving gates of ring and buffer
Xring_n load_supply vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
Xring_p vss vbp load_supply load_supply sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7

.control
set num_threads=1
save v(vbn) v(vbp) v(iref) i(Vdd) i(Vref) i(Vmeas_a) i(Vmeas_b) i(Vmeas_n) i(Vmeas_p)
tran 2n 10u 0 10n

meas tran ib_a_avg avg i(Vmeas_a) from=7u to=7.9u
meas tran ib_b_avg avg i(Vmeas_b) from=7u to=7.9u
meas tran ring_avg avg i(Vmeas_n) from=7u to=7.9u
meas tran ring_p_avg avg i(Vmeas_p) from=7u to=7.9u
meas tran vbn_avg avg v(vbn) from=7u to=7.9u
meas tran vbp_avg avg v(vbp) from=7u to=7.9u
meas tran iref_pin avg v(iref) from=7u to=7.9u
meas tran supply_avg avg i(Vdd) from=7u to=7.9u
meas tran idle_before avg i(Vdd) from=20n to=90n
meas tran idle_after avg i(Vdd) from=9.5u to=10u

* settling to 1 percent of the final ring current and diode voltages
let ring_error = abs(i(Vmeas_n)/ring_avg - 1)
let vbn_error = abs(v(vbn) - vbn_avg)
let vbp_error = abs(v(vbp) - vbp_avg)
meas tran ring_done when ring_error=0.01 cross=last from=100n to=7.9u
meas tran vbn_done when vbn_error=0.002 cross=last from=100n to=7.9u
meas tran vbp_done when vbp_error=0.002 cross=last from=100n to=7.9u

let ib_a_ua = ib_a_avg*1e6
let ib_b_ua = ib_b_avg*1e6
let ring_ua = ring_avg*1e6
let ring_p_ua = ring_p_avg*1e6
let vbn_v = vbn_avg
let vbp_v = vbp_avg
let iref_pin_v = iref_pin
let supply_ua = -supply_avg*1e6
let own_ua = supply_ua - ib_a_ua - ib_b_ua
let settle_ns = (ring_done - 101n)*1e9
let settle_vbn_ns = (vbn_done - 101n)*1e9
let settle_vbp_ns = (vbp_done - 101n)*1e9
let standby_before_na = -idle_before*1e9
let standby_na = -idle_after*1e9
print ib_a_ua ib_b_ua ring_ua ring_p_ua vbn_v vbp_v iref_pin_v
print supply_ua own_ua settle_ns settle_vbn_ns settle_vbp_ns standby_before_na standby_na
.endc
.end
