ring_resume: restart delay of itd_ring from ten hold phases
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/itd_ring.spice
.include ../../cells/itd_buf.spice
.temp 27
.param supply=1.8 iring=1.5u

* supplies
Vbias vdd_bias 0 {supply}
Vring vdd_ring 0 {supply}
Vbuf vdd_buf 0 {supply}
Vlogic vdd_logic 0 {supply}
.model sw_off sw vt=0.9 vh=0.1 ron=100 roff=1e13

* enable
Ven en_src 0 pwl(0 0 100n 0 101n {supply})
Ren en_src en_a 1k
Xen_buf en_a 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2

* gate, closed ten times for 2 us, each run 12.5 ns longer than the one before
Vgate gate_src 0 pwl(0n 0 150n 0 151n {supply} 1000n {supply} 1001n 0 3000n 0 3001n {supply} 3250n {supply} 3251n 0 5250n 0 5251n {supply} 5512.5n {supply} 5513.5n 0 7512.5n 0 7513.5n {supply} 7787.5n {supply} 7788.5n 0 9787.5n 0 9788.5n {supply} 10075n {supply} 10076n 0 12075n 0 12076n {supply} 12375n {supply} 12376n 0 14375n 0 14376n {supply} 14687.5n {supply} 14688.5n 0 16687.5n 0 16688.5n {supply} 17012.5n {supply} 17013.5n 0 19012.5n 0 19013.5n {supply} 19350n {supply} 19351n 0 21350n 0 21351n {supply} 21700n {supply} 21701n 0 23700n 0 23701n {supply})
Rgate gate_src gate_a 1k
Xgate_buf gate_a 0 0 vdd_logic vdd_logic gate sky130_fd_sc_hd__buf_2

* bias diodes, switched off with en
Iring_n vdd_bias vbn pwl(0 0 100n 0 101n {iring})
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbn vbn 0 200f
Iring_p vbp 0 pwl(0 0 100n 0 101n {iring})
XDP vbp vbp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbp vbp vdd_bias 200f
Sn vbn 0 0 en sw_off
Sp vbp vdd_bias 0 en sw_off

* ring and buffer
Xring gate en vbn vbp tap vdd_ring 0 itd_ring
Xbuf tap en vbn vbp clk vdd_buf 0 itd_buf
Xload_inv clk 0 0 vdd_logic vdd_logic clk_b sky130_fd_sc_hd__inv_1
Xload_ff clk 0 vdd_logic 0 0 vdd_logic vdd_logic clk_q sky130_fd_sc_hd__dfrtp_1
.control
set num_threads=1
save gate tap clk xring.n1 xring.n2 xring.n3 xring.n4 xring.n5 xring.n6 tap vbuf#branch
tran 1n 24.16u
let resume_ns = 0
let hold_ua = 0

* phase 0
meas tran t_open when v(gate)=0.9 rise=1 td=2995n
let first = 1
meas tran c0 when v(xring.n1)=0.9 cross=1 td=2995n
if c0 < first
 let first = c0
end
meas tran c1 when v(xring.n2)=0.9 cross=1 td=2995n
if c1 < first
 let first = c1
end
meas tran c2 when v(xring.n3)=0.9 cross=1 td=2995n
if c2 < first
 let first = c2
end
meas tran c3 when v(xring.n4)=0.9 cross=1 td=2995n
if c3 < first
 let first = c3
end
meas tran c4 when v(xring.n5)=0.9 cross=1 td=2995n
if c4 < first
 let first = c4
end
meas tran c5 when v(xring.n6)=0.9 cross=1 td=2995n
if c5 < first
 let first = c5
end
meas tran c6 when v(tap)=0.9 cross=1 td=2995n
if c6 < first
 let first = c6
end
meas tran i_hold avg vbuf#branch from=1020n to=2995n
let delay_ns = (first - t_open)*1e9
let held_ua = -i_hold*1e6
echo phase 0: resume $&delay_ns ns, buffer hold current $&held_ua uA
if delay_ns > resume_ns
 let resume_ns = delay_ns
end
if held_ua > hold_ua
 let hold_ua = held_ua
end

* phase 1
meas tran t_open when v(gate)=0.9 rise=1 td=5245n
let first = 1
meas tran c0 when v(xring.n1)=0.9 cross=1 td=5245n
if c0 < first
 let first = c0
end
meas tran c1 when v(xring.n2)=0.9 cross=1 td=5245n
if c1 < first
 let first = c1
end
meas tran c2 when v(xring.n3)=0.9 cross=1 td=5245n
if c2 < first
 let first = c2
end
meas tran c3 when v(xring.n4)=0.9 cross=1 td=5245n
if c3 < first
 let first = c3
end
meas tran c4 when v(xring.n5)=0.9 cross=1 td=5245n
if c4 < first
 let first = c4
end
meas tran c5 when v(xring.n6)=0.9 cross=1 td=5245n
if c5 < first
 let first = c5
end
meas tran c6 when v(tap)=0.9 cross=1 td=5245n
if c6 < first
 let first = c6
end
meas tran i_hold avg vbuf#branch from=3270n to=5245n
let delay_ns = (first - t_open)*1e9
let held_ua = -i_hold*1e6
echo phase 1: resume $&delay_ns ns, buffer hold current $&held_ua uA
if delay_ns > resume_ns
 let resume_ns = delay_ns
end
if held_ua > hold_ua
 let hold_ua = held_ua
end

* phase 2
meas tran t_open when v(gate)=0.9 rise=1 td=7507.5n
let first = 1
meas tran c0 when v(xring.n1)=0.9 cross=1 td=7507.5n
if c0 < first
 let first = c0
end
meas tran c1 when v(xring.n2)=0.9 cross=1 td=7507.5n
if c1 < first
 let first = c1
end
meas tran c2 when v(xring.n3)=0.9 cross=1 td=7507.5n
if c2 < first
 let first = c2
end
meas tran c3 when v(xring.n4)=0.9 cross=1 td=7507.5n
if c3 < first
 let first = c3
end
meas tran c4 when v(xring.n5)=0.9 cross=1 td=7507.5n
if c4 < first
 let first = c4
end
meas tran c5 when v(xring.n6)=0.9 cross=1 td=7507.5n
if c5 < first
 let first = c5
end
meas tran c6 when v(tap)=0.9 cross=1 td=7507.5n
if c6 < first
 let first = c6
end
meas tran i_hold avg vbuf#branch from=5532.5n to=7507.5n
let delay_ns = (first - t_open)*1e9
let held_ua = -i_hold*1e6
echo phase 2: resume $&delay_ns ns, buffer hold current $&held_ua uA
if delay_ns > resume_ns
 let resume_ns = delay_ns
end
if held_ua > hold_ua
 let hold_ua = held_ua
end

* phase 3
meas tran t_open when v(gate)=0.9 rise=1 td=9782.5n
let first = 1
meas tran c0 when v(xring.n1)=0.9 cross=1 td=9782.5n
if c0 < first
 let first = c0
end
meas tran c1 when v(xring.n2)=0.9 cross=1 td=9782.5n
if c1 < first
 let first = c1
end
meas tran c2 when v(xring.n3)=0.9 cross=1 td=9782.5n
if c2 < first
 let first = c2
end
meas tran c3 when v(xring.n4)=0.9 cross=1 td=9782.5n
if c3 < first
 let first = c3
end
meas tran c4 when v(xring.n5)=0.9 cross=1 td=9782.5n
if c4 < first
 let first = c4
end
meas tran c5 when v(xring.n6)=0.9 cross=1 td=9782.5n
if c5 < first
 let first = c5
end
meas tran c6 when v(tap)=0.9 cross=1 td=9782.5n
if c6 < first
 let first = c6
end
meas tran i_hold avg vbuf#branch from=7807.5n to=9782.5n
let delay_ns = (first - t_open)*1e9
let held_ua = -i_hold*1e6
echo phase 3: resume $&delay_ns ns, buffer hold current $&held_ua uA
if delay_ns > resume_ns
 let resume_ns = delay_ns
end
if held_ua > hold_ua
 let hold_ua = held_ua
end

* phase 4
meas tran t_open when v(gate)=0.9 rise=1 td=12070n
let first = 1
meas tran c0 when v(xring.n1)=0.9 cross=1 td=12070n
if c0 < first
 let first = c0
end
meas tran c1 when v(xring.n2)=0.9 cross=1 td=12070n
if c1 < first
 let first = c1
end
meas tran c2 when v(xring.n3)=0.9 cross=1 td=12070n
if c2 < first
 let first = c2
end
meas tran c3 when v(xring.n4)=0.9 cross=1 td=12070n
if c3 < first
 let first = c3
end
meas tran c4 when v(xring.n5)=0.9 cross=1 td=12070n
if c4 < first
 let first = c4
end
meas tran c5 when v(xring.n6)=0.9 cross=1 td=12070n
if c5 < first
 let first = c5
end
meas tran c6 when v(tap)=0.9 cross=1 td=12070n
if c6 < first
 let first = c6
end
meas tran i_hold avg vbuf#branch from=10095n to=12070n
let delay_ns = (first - t_open)*1e9
let held_ua = -i_hold*1e6
echo phase 4: resume $&delay_ns ns, buffer hold current $&held_ua uA
if delay_ns > resume_ns
 let resume_ns = delay_ns
end
if held_ua > hold_ua
 let hold_ua = held_ua
end

* phase 5
meas tran t_open when v(gate)=0.9 rise=1 td=14370n
let first = 1
meas tran c0 when v(xring.n1)=0.9 cross=1 td=14370n
if c0 < first
 let first = c0
end
meas tran c1 when v(xring.n2)=0.9 cross=1 td=14370n
if c1 < first
 let first = c1
end
meas tran c2 when v(xring.n3)=0.9 cross=1 td=14370n
if c2 < first
 let first = c2
end
meas tran c3 when v(xring.n4)=0.9 cross=1 td=14370n
if c3 < first
 let first = c3
end
meas tran c4 when v(xring.n5)=0.9 cross=1 td=14370n
if c4 < first
 let first = c4
end
meas tran c5 when v(xring.n6)=0.9 cross=1 td=14370n
if c5 < first
 let first = c5
end
meas tran c6 when v(tap)=0.9 cross=1 td=14370n
if c6 < first
 let first = c6
end
meas tran i_hold avg vbuf#branch from=12395n to=14370n
let delay_ns = (first - t_open)*1e9
let held_ua = -i_hold*1e6
echo phase 5: resume $&delay_ns ns, buffer hold current $&held_ua uA
if delay_ns > resume_ns
 let resume_ns = delay_ns
end
if held_ua > hold_ua
 let hold_ua = held_ua
end

* phase 6
meas tran t_open when v(gate)=0.9 rise=1 td=16682.5n
let first = 1
meas tran c0 when v(xring.n1)=0.9 cross=1 td=16682.5n
if c0 < first
 let first = c0
end
meas tran c1 when v(xring.n2)=0.9 cross=1 td=16682.5n
if c1 < first
 let first = c1
end
meas tran c2 when v(xring.n3)=0.9 cross=1 td=16682.5n
if c2 < first
 let first = c2
end
meas tran c3 when v(xring.n4)=0.9 cross=1 td=16682.5n
if c3 < first
 let first = c3
end
meas tran c4 when v(xring.n5)=0.9 cross=1 td=16682.5n
if c4 < first
 let first = c4
end
meas tran c5 when v(xring.n6)=0.9 cross=1 td=16682.5n
if c5 < first
 let first = c5
end
meas tran c6 when v(tap)=0.9 cross=1 td=16682.5n
if c6 < first
 let first = c6
end
meas tran i_hold avg vbuf#branch from=14707.5n to=16682.5n
let delay_ns = (first - t_open)*1e9
let held_ua = -i_hold*1e6
echo phase 6: resume $&delay_ns ns, buffer hold current $&held_ua uA
if delay_ns > resume_ns
 let resume_ns = delay_ns
end
if held_ua > hold_ua
 let hold_ua = held_ua
end

* phase 7
meas tran t_open when v(gate)=0.9 rise=1 td=19007.5n
let first = 1
meas tran c0 when v(xring.n1)=0.9 cross=1 td=19007.5n
if c0 < first
 let first = c0
end
meas tran c1 when v(xring.n2)=0.9 cross=1 td=19007.5n
if c1 < first
 let first = c1
end
meas tran c2 when v(xring.n3)=0.9 cross=1 td=19007.5n
if c2 < first
 let first = c2
end
meas tran c3 when v(xring.n4)=0.9 cross=1 td=19007.5n
if c3 < first
 let first = c3
end
meas tran c4 when v(xring.n5)=0.9 cross=1 td=19007.5n
if c4 < first
 let first = c4
end
meas tran c5 when v(xring.n6)=0.9 cross=1 td=19007.5n
if c5 < first
 let first = c5
end
meas tran c6 when v(tap)=0.9 cross=1 td=19007.5n
if c6 < first
 let first = c6
end
meas tran i_hold avg vbuf#branch from=17032.5n to=19007.5n
let delay_ns = (first - t_open)*1e9
let held_ua = -i_hold*1e6
echo phase 7: resume $&delay_ns ns, buffer hold current $&held_ua uA
if delay_ns > resume_ns
 let resume_ns = delay_ns
end
if held_ua > hold_ua
 let hold_ua = held_ua
end

* phase 8
meas tran t_open when v(gate)=0.9 rise=1 td=21345n
let first = 1
meas tran c0 when v(xring.n1)=0.9 cross=1 td=21345n
if c0 < first
 let first = c0
end
meas tran c1 when v(xring.n2)=0.9 cross=1 td=21345n
if c1 < first
 let first = c1
end
meas tran c2 when v(xring.n3)=0.9 cross=1 td=21345n
if c2 < first
 let first = c2
end
meas tran c3 when v(xring.n4)=0.9 cross=1 td=21345n
if c3 < first
 let first = c3
end
meas tran c4 when v(xring.n5)=0.9 cross=1 td=21345n
if c4 < first
 let first = c4
end
meas tran c5 when v(xring.n6)=0.9 cross=1 td=21345n
if c5 < first
 let first = c5
end
meas tran c6 when v(tap)=0.9 cross=1 td=21345n
if c6 < first
 let first = c6
end
meas tran i_hold avg vbuf#branch from=19370n to=21345n
let delay_ns = (first - t_open)*1e9
let held_ua = -i_hold*1e6
echo phase 8: resume $&delay_ns ns, buffer hold current $&held_ua uA
if delay_ns > resume_ns
 let resume_ns = delay_ns
end
if held_ua > hold_ua
 let hold_ua = held_ua
end

* phase 9
meas tran t_open when v(gate)=0.9 rise=1 td=23695n
let first = 1
meas tran c0 when v(xring.n1)=0.9 cross=1 td=23695n
if c0 < first
 let first = c0
end
meas tran c1 when v(xring.n2)=0.9 cross=1 td=23695n
if c1 < first
 let first = c1
end
meas tran c2 when v(xring.n3)=0.9 cross=1 td=23695n
if c2 < first
 let first = c2
end
meas tran c3 when v(xring.n4)=0.9 cross=1 td=23695n
if c3 < first
 let first = c3
end
meas tran c4 when v(xring.n5)=0.9 cross=1 td=23695n
if c4 < first
 let first = c4
end
meas tran c5 when v(xring.n6)=0.9 cross=1 td=23695n
if c5 < first
 let first = c5
end
meas tran c6 when v(tap)=0.9 cross=1 td=23695n
if c6 < first
 let first = c6
end
meas tran i_hold avg vbuf#branch from=21720n to=23695n
let delay_ns = (first - t_open)*1e9
let held_ua = -i_hold*1e6
echo phase 9: resume $&delay_ns ns, buffer hold current $&held_ua uA
if delay_ns > resume_ns
 let resume_ns = delay_ns
end
if held_ua > hold_ua
 let hold_ua = held_ua
end

print resume_ns hold_ua
.endc
.end
