model, comparator noise: input-referred noise of comparator A with its 10 kOhm source
.param code=12
.param trim_0={vdd*(code%2)} trim_1={vdd*(floor(code/2)%2)} trim_2={vdd*(floor(code/4)%2)}
+ trim_3={vdd*(floor(code/8)%2)} trim_4={vdd*(floor(code/16)%2)}
* KLU does not run .noise, so this deck goes back to the sparse solver.
.option sparse

vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 1u
vtrim0 t0 0 {trim_0}
vtrim1 t1 0 {trim_1}
vtrim2 t2 0 {trim_2}
vtrim3 t3 0 {trim_3}
vtrim4 t4 0 {trim_4}

* both channels at vref, channel A's source is the noise input
vsig_a source_a 0 dc 0.9 ac 1
vsig_b source_b 0 0.9
rin_a source_a in_a 10k
rin_b source_b in_b 10k
vref vref_src 0 0.9
rref vref_src vref 1k
cref vref 0 10p

xbias iref en t0 t1 t2 t3 t4 ib_a ib_b vbn vbp vdd 0 itd_bias
xcomp_a in_a vref ib_a en cmp_a vdd 0 itd_comp
xcomp_b in_b vref ib_b en cmp_b vdd 0 itd_comp
xwindow cmp_a cmp_b 0 0 vdd vdd window sky130_fd_sc_hd__xor2_1
xload_a cmp_a 0 0 vdd vdd cmp_a_load sky130_fd_sc_hd__inv_1
xload_b cmp_b 0 0 vdd vdd cmp_b_load sky130_fd_sc_hd__inv_1
* The latch starts in one of its states. Left alone the operating point settles at the unstable
* balance between them, where the gain has no meaning.
.nodeset v(xcomp_a.left)={vdd/2} v(xcomp_a.right)={vdd-0.1}

* a bare 10 kOhm source, whose 12.9 nV/sqrt(Hz) at 27 C checks the solver
vcheck check_src 0 dc 0 ac 1
rcheck check_src check 10k
ccheck check 0 1p

.control
set num_threads=1
op
let left_v = v(xcomp_a.left)
let right_v = v(xcomp_a.right)
print left_v right_v
noise v(xcomp_a.left, xcomp_a.right) vsig_a dec 20 1 10g
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
noise v(check) vcheck dec 10 10 1k
setplot noise3
let check_nv = inoise_spectrum[0]*1e9
print check_nv
rusage time
.endc
.end
