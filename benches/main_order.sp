main, one channel order: two tones 20 us apart from 10 kOhm sources, A leading
.include $ROOT/cells/itd_frontend.spice

.param itd=20u tone=5k code=12
.param trim_0={vdd*(code%2)} trim_1={vdd*(floor(code/2)%2)} trim_2={vdd*(floor(code/4)%2)}
+ trim_3={vdd*(floor(code/8)%2)} trim_4={vdd*(floor(code/16)%2)}
* Crossing and strobe times come from main_run.placement(itd, tone, order), which writes them
* over these values (20 us, 5 kHz, A leading). The run opens inside a start-up window that ends
* at 5 us and that the first strobe clears. The counted period holds the falling and the rising
* windows after it, and the strobes sit in the gaps between windows whatever the ITD's sign.
.param rise_a=-15u rise_b=5u first_strobe=15u second_strobe=215u stop=217u
.param phase_a={-360*tone*rise_a} phase_b={-360*tone*rise_b}

* supply through an ammeter
vdd vdd 0 {vdd}
vsup vdd vdd_ip 0

* enable and reference current, switched with en
ven en 0 pwl(0 0 100n 0 101n {vdd})
iref vdd_ip iref pwl(0 0 100n 0 101n 1u)
vtrim0 t0 0 {trim_0}
vtrim1 t1 0 {trim_1}
vtrim2 t2 0 {trim_2}
vtrim3 t3 0 {trim_3}
vtrim4 t4 0 {trim_4}

* channel tones and reference, 10 kOhm sources
vtone_a tone_a 0 sin(0.9 0.5 {tone} 0 0 {phase_a})
vtone_b tone_b 0 sin(0.9 0.5 {tone} 0 0 {phase_b})
rin_a tone_a in_a 10k
rin_b tone_b in_b 10k
* reference buffer output, decoupled because both comparators kick back into it
vref vref_src 0 0.9
rref vref_src vref 1k
cref vref 0 10p

xfront in_a in_b vref iref en t0 t1 t2 t3 t4 halt cmp_a cmp_b window_d idle clk vdd_ip 0 itd_frontend
* counter inputs load the glue as kit flops would
xload_clk clk 0 0 vdd vdd clk_load sky130_fd_sc_hd__inv_1
xload_a cmp_a 0 0 vdd vdd cmp_a_load sky130_fd_sc_hd__inv_1
xload_b cmp_b 0 0 vdd vdd cmp_b_load sky130_fd_sc_hd__inv_1

* logic stimulus: reset pulse and strobes with real edges
vrst rst 0 pwl(0 {vdd} 20n {vdd} 21n 0 2u 0 2.001u {vdd})
vstrobe strobe 0 pwl(0 0 {first_strobe} 0 {first_strobe+1n} {vdd} {first_strobe+100n} {vdd}
+ {first_strobe+101n} 0 {second_strobe} 0 {second_strobe+1n} {vdd} {second_strobe+100n} {vdd}
+ {second_strobe+101n} 0)

* Bridges switch at vdd/2 with equal explicit delays, so a slow clk edge never passes through
* an unknown state that the counter would take for a second edge.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model to_volts dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/itd_counter.vvp"]
abridge [clk rst strobe cmp_a cmp_b window_d idle] [dclk drst dstrobe dcmp_a dcmp_b dwindow_d didle] to_logic
acount [dclk drst dstrobe dcmp_a dcmp_b dwindow_d didle]
+ [d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 doverflow dhalt] counter
aout [d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dhalt] [q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 halt] to_volts

* parameters as voltages, for the log
vmark_itd mark_itd 0 {itd}
vmark_tone mark_tone 0 {tone}
vmark_strobe mark_strobe 0 {second_strobe}

* The step may grow to 1 us through the holds, where nothing moves. While the ring runs, the
* truncation error keeps it under a nanosecond, so the cap acts only in the holds.
.tran 1n {stop} 0 1u

.control
set num_threads=1
save i(vsup) v(vdd) v(mark_itd) v(mark_tone) v(mark_strobe) q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
run
let last = length(time) - 1
foreach node q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
  let value = v($node)[last]
  echo "$node = $&value"
end
foreach mark itd tone strobe
  let value = v(mark_$mark)[0]
  echo "$mark = $&value"
end
let value = v(vdd)[0]
echo "vdd_v = $&value"
wrdata supply.txt i(vsup)
rusage time
.endc
.end
