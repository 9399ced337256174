itd_bias reference pin, ring current at code 12, start-up and standby
.param code=12
.param trim_0={vdd*(code%2)} trim_1={vdd*(floor(code/2)%2)} trim_2={vdd*(floor(code/4)%2)}
+ trim_3={vdd*(floor(code/8)%2)} trim_4={vdd*(floor(code/16)%2)}

* supplies
* The block has vdd to itself. The reference source and the loads sit on their own supplies.
vdd vdd 0 {vdd}
vsource source_supply 0 {vdd}
vload load_supply 0 {vdd}
vhalf half_supply 0 {vdd/2}

* enable and trim pins through driver resistances
ven en_source 0 pwl(0 0 100n 0 101n {vdd} 6u {vdd} 6.001u 0)
ren en_source en 1k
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

* reference, a PMOS mirror output as the chip's reference would be
* Its set current follows en, because the chip's reference is disabled with the IP.
iset set 0 pwl(0 0 100n 0 101n 1u 6u 1u 6.001u 0)
xset_diode set set source_supply source_supply sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xset_out iref_source set source_supply source_supply sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeas_iref iref_source iref 0

xbias iref en t0 t1 t2 t3 t4 ib_a ib_b vbn vbp vdd 0 itd_bias

* comparator tails stand in as their input diodes
vmeas_a ib_a tail_a 0
xtail_a tail_a tail_a 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeas_b ib_b tail_b 0
xtail_b tail_b tail_b 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* starving gates of ring and buffer
xring_n load_supply vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xring_p 0 vbp load_supply load_supply sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7

* ring current, read from one starving device with its drain near the diode's voltage
vmeas_ring half_supply copy 0
xcopy copy vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 1n 8u 0 20n

.control
set num_threads=1
save v(iref) v(vbn) v(vbp) i(vdd) i(vmeas_iref) i(vmeas_a) i(vmeas_b) i(vmeas_ring)
run

meas tran pin avg v(iref) from=5u to=5.9u
meas tran delivered avg i(vmeas_iref) from=5u to=5.9u
meas tran ring avg i(vmeas_ring) from=5u to=5.9u
meas tran tail_a avg i(vmeas_a) from=5u to=5.9u
meas tran tail_b avg i(vmeas_b) from=5u to=5.9u
meas tran vbn_avg avg v(vbn) from=5u to=5.9u
meas tran vbp_avg avg v(vbp) from=5u to=5.9u
meas tran supply avg i(vdd) from=5u to=5.9u
meas tran idle_before avg i(vdd) from=20n to=90n
meas tran idle_after avg i(vdd) from=7.5u to=8u

* start-up: the ring current's last entry into 1 percent of its final value, from the en edge
let ring_error = abs(i(vmeas_ring)/ring - 1)
meas tran ring_done when ring_error=0.01 cross=last from=101n to=5.9u
meas tran ring_at_1us find i(vmeas_ring) at=1.1u
meas tran ring_at_2us find i(vmeas_ring) at=2.1u

let iref_v = pin
let iref_ua = delivered*1e6
let ring_ua = ring*1e6
let ib_a_ua = tail_a*1e6
let ib_b_ua = tail_b*1e6
let vbn_v = vbn_avg
let vbp_v = vbp_avg
let supply_ua = -supply*1e6
let settle_ns = (ring_done - 101n)*1e9
let ring_1us_pct = 100*ring_at_1us/ring
let ring_2us_pct = 100*ring_at_2us/ring
let standby_before_na = -idle_before*1e9
let standby_na = -idle_after*1e9
print iref_v iref_ua ring_ua ib_a_ua ib_b_ua vbn_v vbp_v supply_ua
print settle_ns ring_1us_pct ring_2us_pct standby_before_na standby_na
rusage time
.endc
.end
