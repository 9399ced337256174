idle_timer: itd_idle hold from the gate's fall to busy falling, at the ring's bias current

vdd vdd 0 {vdd}

* enable
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* ring bias, 1.5 uA into the ring's pmos diode
iring_p vbp 0 pwl(0 0 100n 0 101n 1.5u)
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate open 1 us and closed 3 us, twice
vgate gate_src 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0)
xgate gate_src 0 0 vdd vdd gate sky130_fd_sc_hd__buf_1

* timer and the idle gate's input
xdut gate en vbp busy vdd 0 itd_idle
xload 0 busy 0 0 vdd vdd idle sky130_fd_sc_hd__nor2_1

.tran 1n 9u 0 50n

.control
set num_threads=1
save v(vdd) v(gate) v(busy)
run
let half = v(vdd)[0] / 2

meas tran gate_rise1 when v(gate)=$&half rise=1 td=0.9u
meas tran busy_rise1 when v(busy)=$&half rise=1 td=0.9u
meas tran gate_fall1 when v(gate)=$&half fall=1 td=1.9u
meas tran busy_fall1 when v(busy)=$&half fall=1 td=1.9u
meas tran gate_rise2 when v(gate)=$&half rise=1 td=4.9u
meas tran busy_rise2 when v(busy)=$&half rise=1 td=4.9u
meas tran gate_fall2 when v(gate)=$&half fall=1 td=5.9u
meas tran busy_fall2 when v(busy)=$&half fall=1 td=5.9u

let hold1_ns = (busy_fall1 - gate_fall1) * 1e9
let hold2_ns = (busy_fall2 - gate_fall2) * 1e9
let hold_ns = (hold1_ns + hold2_ns) / 2 - abs(hold1_ns - hold2_ns) / 2
let open1_ns = (busy_rise1 - gate_rise1) * 1e9
let open2_ns = (busy_rise2 - gate_rise2) * 1e9
let open_ns = (open1_ns + open2_ns) / 2 + abs(open1_ns - open2_ns) / 2
echo "hold_ns = $&hold_ns"
echo "open_ns = $&open_ns"
echo "hold1_ns = $&hold1_ns"
echo "hold2_ns = $&hold2_ns"
echo "open1_ns = $&open1_ns"
echo "open2_ns = $&open2_ns"
rusage time
.endc
.end
