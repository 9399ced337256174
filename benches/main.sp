main: two tones 20 us apart from 10 kOhm sources, both channel orders, with a gate-open reference
.include $ROOT/cells/itd_frontend.spice

.param itd=20u tone=5k code=12
.param trim_0={vdd*(code%2)} trim_1={vdd*(floor(code/2)%2)} trim_2={vdd*(floor(code/4)%2)}
+ trim_3={vdd*(floor(code/8)%2)} trim_4={vdd*(floor(code/16)%2)}
* The lagging tone's rising crossing falls at 5 us, so the run opens inside a short start-up
* window that the first strobe clears. The counted period holds the falling and the rising
* windows after it.
.param early_rise={5u-itd}
.param phase_early={-360*tone*early_rise} phase_late={-360*tone*(early_rise+itd)}
.param first_strobe={early_rise+itd+10u} second_strobe={early_rise+1/tone+itd+10u}
.param stop={second_strobe+2u}

* supplies, one ammeter for each copy
vdd vdd 0 {vdd}
vsup_a vdd vdd_a 0
vsup_b vdd vdd_b 0
vsup_r vdd vdd_r 0

* enable and reference currents, switched with en
ven en 0 pwl(0 0 100n 0 101n {vdd})
iref_a vdd_a iref_a pwl(0 0 100n 0 101n 1u)
iref_b vdd_b iref_b pwl(0 0 100n 0 101n 1u)
iref_r vdd_r iref_r pwl(0 0 100n 0 101n 1u 6.5u 1u 6.501u 0)
ven_r en_r 0 pwl(0 0 100n 0 101n {vdd} 6.5u {vdd} 6.501u 0)
vtrim0 t0 0 {trim_0}
vtrim1 t1 0 {trim_1}
vtrim2 t2 0 {trim_2}
vtrim3 t3 0 {trim_3}
vtrim4 t4 0 {trim_4}

* channel tones and reference, 10 kOhm sources
vtone_early early 0 sin(0.9 0.5 {tone} 0 0 {phase_early})
vtone_late late 0 sin(0.9 0.5 {tone} 0 0 {phase_late})
vref vref_src 0 0.9
* reference buffer output, decoupled because both comparators kick back into it
rref vref_src vref 1k
cref vref 0 10p
rin_aa early in_aa 10k
rin_ab late in_ab 10k
rin_ba late in_ba 10k
rin_bb early in_bb 10k

* A leads
xa in_aa in_ab vref iref_a en t0 t1 t2 t3 t4 halt_a cmp_aa cmp_ab wd_a idle_a clk_a vdd_a 0 itd_frontend
* B leads
xb in_ba in_bb vref iref_b en t0 t1 t2 t3 t4 halt_b cmp_ba cmp_bb wd_b idle_b clk_b vdd_b 0 itd_frontend

* gate-open reference at the same code, on for the first 6.5 us only
xbias_r iref_r en_r t0 t1 t2 t3 t4 ib_ra ib_rb vbn_r vbp_r vdd_r 0 itd_bias
xdiode_ra ib_ra ib_ra 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_rb ib_rb ib_rb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring_r en_r en_r vbn_r vbp_r tap_r vdd_r 0 itd_ring
xbuf_r tap_r en_r vbn_r vbp_r clk_r vdd_r 0 itd_buf
xload_r clk_r 0 0 vdd_r vdd_r clk_r_load sky130_fd_sc_hd__inv_1

* logic stimulus: reset pulse and strobes with real edges
vrst rst 0 pwl(0 {vdd} 20n {vdd} 21n 0 2u 0 2.001u {vdd})
vstrobe strobe 0 pwl(0 0 {first_strobe} 0 {first_strobe+1n} {vdd} {first_strobe+100n} {vdd}
+ {first_strobe+101n} 0 {second_strobe} 0 {second_strobe+1n} {vdd} {second_strobe+100n} {vdd}
+ {second_strobe+101n} 0)

* Bridges switch at vdd/2 with equal explicit delays, so a slow clk edge never passes through
* an unknown state that the counter would take for a second edge.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model to_volts dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/counter_pair.vvp"]

abridge [rst strobe clk_a cmp_aa cmp_ab wd_a idle_a clk_b cmp_ba cmp_bb wd_b idle_b]
+ [drst dstrobe dclk_a dcmp_aa dcmp_ab dwd_a didle_a dclk_b dcmp_ba dcmp_bb dwd_b didle_b] to_logic
acount [drst dstrobe dclk_a dcmp_aa dcmp_ab dwd_a didle_a dclk_b dcmp_ba dcmp_bb dwd_b didle_b]
+ [da11 da10 da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 dova dhalt_a
+ db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dovb dhalt_b] counter
aout [da11 da10 da9 da8 da7 da6 da5 da4 da3 da2 da1 da0 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
+ dhalt_a dhalt_b]
+ [qa11 qa10 qa9 qa8 qa7 qa6 qa5 qa4 qa3 qa2 qa1 qa0 qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0
+ halt_a halt_b] to_volts

* counter inputs load the glue as a kit flop would
xload_a clk_a 0 0 vdd_a vdd_a clk_a_load sky130_fd_sc_hd__inv_1
xload_b clk_b 0 0 vdd_b vdd_b clk_b_load sky130_fd_sc_hd__inv_1

* parameters as voltages, for the log
vmark_itd mark_itd 0 {itd}
vmark_tone mark_tone 0 {tone}
vmark_strobe mark_strobe 0 {second_strobe}

.tran 20n {stop}

.control
set num_threads=1
save v(clk_r) i(vsup_a) i(vsup_b) v(vdd) v(mark_itd) v(mark_tone) v(mark_strobe) qa11 qa10 qa9 qa8 qa7 qa6 qa5 qa4 qa3 qa2 qa1 qa0
+ qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0
run
let last = length(time) - 1
foreach node qa11 qa10 qa9 qa8 qa7 qa6 qa5 qa4 qa3 qa2 qa1 qa0 qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0
  let value = v($node)[last]
  echo "$node = $&value"
end
foreach mark itd tone strobe
  let value = v(mark_$mark)[0]
  echo "$mark = $&value"
end
let value = v(vdd)[0]
echo "vdd_v = $&value"
wrdata clk_reference.txt v(clk_r)
wrdata supply.txt i(vsup_a) i(vsup_b)
.endc
.end
