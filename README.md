# gadwall-itd

A SKY130 front end that turns the arrival-time difference of two microphone channels into a
signed count of 125 ns steps. Two hysteretic comparators open a window while their outputs
differ. Inside each window a trimmed 8 MHz current-starved ring oscillator runs, and between
windows its gate holds every stage's charge, so the ring resumes from the same phase and the
quantization error carries over instead of adding up. A 12-bit up/down counter counts the ring's
cycles with the sign of the channel that switched first. With 5 kHz tones 20 us apart the
outputs differ for 20 us twice a period, so one period reads 2 x 20 us x 8 MHz = 320 counts, and
-320 with the channels swapped.

```
 in_a --[itd_comp]-- cmp_a --+-------------------------------------------------> counter
 vref --                     +--[xor2]--[delay]-- window_d --+-------------------> counter
 in_b --[itd_comp]-- cmp_b --+                               +--[delay]--[and]-- gate
                                                                          ^         |
                                                            halt (counter)+         v
 iref, en, trim0..4 --[itd_bias]-- vbn, vbp ----------------------------->[itd_ring]--[itd_buf]-- clk
                                 -- ib_a, ib_b --> comparator tails                   |
                                                        gate --[itd_idle hold timer]--+-- idle --> counter

 clk, cmp_a, cmp_b, window_d, idle, strobe, rst_n --[itd_counter]--> count[11:0], overflow, halt
```

The analog blocks are hand-written SPICE on the kit's devices in `cells/`, one block a file, and
the glue between them is kit standard cells at transistor level in `cells/itd_frontend.spice`.
The ring, the bias with its common-centroid trim array, the buffer and the hold timer are drawn
with gdstk (`layout/`), one short script a block. They pass Magic DRC, netgen LVS and extraction
through signoff's own checks, and the implant enclosure rules that the project checks itself.
The comparators stay schematic.
The counter is synthesisable SystemVerilog (`rtl/itd_counter.sv`) that runs inside ngspice
through d_cosim on Icarus. A real-number SystemVerilog model of the front end
(`model/itd_frontend_model.sv`) drives the same RTL, with parameters that the model testbench
measures on the blocks at each corner. `doc/datasheet.rst` is the datasheet.

## Results

The figures below come from the `signoff run` of signoff/itd.toml in the CI run of cb42197 on a
clean clone on 2026-12-22, and every figure reads as in the CI run of a9a273c. It ended SIGNOFF
OPEN for itd, because the model row is not measured and stands in `signoff/pending`, and SIGNOFF
PASS for the four block configurations. In the
system rows the ring, the buffer, the hold timer and the bias are simulated from their extracted
layouts (the bias with its parallel devices merged, see Layout), as are the kit cells that drive
the ring's gate and load clk in the block testbenches. The comparators and the glue's kit cells
are schematic, so signoff reports the rows whose decks hold them as met on the schematic. The
datasheet (`doc/datasheet.rst`) gives every row with its corner and its curves.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Main function, typical (count error over one period) | at most 2 counts | 0.22 counts: 320 and -320 against 320.22 expected from the settled 8.005 MHz | met on the schematic |
| Main function, every corner | at most 2 counts | 0.22 typical, 0.55 at fast_hot (worst) | met on the schematic |
| Supply current with the 5 kHz tones, iref included | at most 40 uA | 12.5 uA, typical | met on the schematic |
| Gated count, ten 4.000 us gates, worst start phase | at most 1.5 counts | 0.81 typical, 1.45 slow_cold, 0.55 fast_hot | met |
| Gate resumption, 14 held states | at most 20 ns | 13.26 ns at slow_cold (worst), 10.85 at fast_hot (least) | met |
| Frequency at the best code, 1.8 V and 27 C | 7.84 to 8.16 MHz | 7.967 to 8.010 MHz over the three corners | met |
| Drift from the trimmed value | at most 20 % | 13.9 %, fast_hot at 1.98 V and 85 C | met |
| Skew sigma at 1 kHz, 30 mismatch samples | at most 1.0 us | 0.49 us, typical | met on the schematic |
| Model against the transistor count, main function, A leading | at most 2 % | not printed by the main testbench yet; the model testbench's own A-leading run stands in with 0.00 typical (320 and 320), 0.39 slow_cold (256 and 257), 0.33 fast_hot (302 and 303), schematic | not measured (pending) |
| Logic testbench around the model | 0 failures | 0 of 34 cases | met |
| Outputs unknown after reset in Icarus | 0 | 0 | met |
| Setup slack of the routed counter, slow corner, 5 % derate | at least 0 ns | 13.884 ns | met |
| Hold slack of the routed counter, fast corner, 5 % derate | at least 0 ns | 0.293 ns | met |
| Routing and antenna violations | 0 | 0 | met |
| Standby with en dropped inside a window, 85 C, routed counter included (stretch) | at most 200 nA | 192.9 nA at fast_hot | met on the schematic (stretch) |
| RMS delay error, 200 noisy events, model (stretch) | at most 0.3 us | 0.027 us at slow_cold (worst), 0.026 at typical | met on the schematic (stretch) |
| idle after the last clk edge, 14 windows (project row) | at least 100 ns | 856.9 ns at slow_cold (worst), up to 1117.9 ns | met on the schematic |
| window_d rising to the first rising clk edge, 14 windows (project row) | at least 10 ns | 33.0 ns at slow_cold (worst), up to 50.1 ns | met on the schematic |
| Comparator hysteresis (project row) | 10 to 20 mV | 11.58 mV at fast_hot (least), 14.77 at typical | met on the schematic |
| Counter cases (project row) | 0 failures | 0 of 15 | met |

The loss per hold of the ring, which the plan budgets at 5 ns, reads 2.30, 10.78 and -5.51 ns
(a gain) in the gated testbench at typical, slow_cold and fast_hot, so slow_cold misses the budget.
It stands in `signoff/pending` with its three recorded attempts (`doc/failures.rst`). The locked
gated row takes the count error at the worst fraction of the expected count as well as the worst
start phase, which the gated testbench does not compute yet. Over the nine holds the ring lost
0.17, 0.62 and 0.37 counts, so that worst case is 1.17, 1.62 and 1.38 counts and slow_cold would
miss the 1.5-count limit. This also stands in `signoff/pending`.

The drawn blocks' own rows, extracted, at typical, slow_cold and fast_hot (same CI run, SIGNOFF
PASS each, with the bias and buffer faults caught):

| Block | Row | Limit | Figures |
|---|---|---|---|
| itd_ring | code-12 frequency, bias and buffer schematic | 6.2 to 9.9 MHz | 8.077, 6.456, 7.634 MHz |
| itd_bias | code-12 ring current | 1.04 to 2.17 uA | 1.512, 1.216, 1.876 uA |
| itd_buf | tap-to-clk delay, slower edge | at most 40 ns | 13.5, 15.5, 15.6 ns |
| itd_idle | hold time after the gate falls | at least 300 ns | 1022, 737, 1318 ns |

`make typ ITD=20u F=5k` runs the A-leading order of the typical main run above and prints 320.
The longest cases of its range were run with `make typ` from trees without `build/` on
2026-12-21, one ngspice run each, with every core of the machine busy:

| Case | Count | Expected from the settled 8.0055 MHz | Wall time | CPU time |
|---|---|---|---|---|
| `make typ ITD=-90u F=5k` | -1441 | -1441.0 | 122 minutes | 117 minutes |
| `make typ ITD=120u F=1k` | 1922 | 1921.3 | 163 minutes | 152 minutes |

`make typ` prints an estimate before it starts: 117 and 155 minutes for these two cases, and 1.5
times as long on a machine 1.5 times slower. The main testbench's time limit is 360 minutes.

Every testbench that holds the ring runs with `klu reltol=1e-4 trtol=1` (the `[spice]` options of
every configuration) and a 50 ns step cap, except the main testbench, whose step may grow to 1 us
in its long holds (the typical main run read the same counts and settled frequency with 2.4
percent fewer timepoints). On the drawn ring and bias, the gated testbench at
slow_cold on these settings reads the settled frequency 0.018 percent from a 0.2 ns run, with the
same edges in every gate; at typical it reads 0.120 percent slow, with the same total of edges and
four gates trading an edge with a neighbour. The first cut's fixed 10 ns limit had missed the gated
row by 9 counts. The convergence runs and their tables are in `doc/convergence.rst`.

The block testbenches in `benches/blocks/` reach the kit through `signoff sim` and feed every
block from the bias block, not from ideal sources. `make corners` runs them at the three corners
and at the crossings and writes their figures to `doc/corners.rst`. In its run on a clean clone
of 4ab1d2c (2026-12-21, 33 minutes on 2 cores beside a CI run), every block worked at all six
corners on its schematic. idle rose 690 to 1245 ns after the gate's fall and at least 687 ns
after the last clk edge, and the bias gave 1.22 to 1.89 uA at code 12, inside the trim's reach.

## Layout

Each drawn block has its own configuration in `signoff/` of kind analog, which checks DRC (the
kit's KLayout deck and Magic's full rules), LVS and extraction, and holds one row on that block
alone at the three corners. That DRC check does not report the kit's implant enclosure rules
nsd.5a and psd.5a: every diffusion or tap at least 0.125 um inside its nsdm or psdm.
`layout/implants.py` checks both on each drawn block in `make layout` and `make test`, and fails
on any violation; `make layout` on 2026-12-24 read 0 for both rules in all four blocks. The
layout primitives draw implants, threshold layers and wells around the diffusion as it lands on
the 5 nm grid. The system configuration `signoff/itd.toml` simulates all four drawn blocks from
their extracted netlists. For the bias it takes Magic's netlist with its parallel
devices merged (`layout/merge_parallel.py`, written by `make layout` and `make test`): each group
of fingers or units on the same nets becomes one device with `m` and the kit's `mult`, which
gives it the mismatch spread of the group's sum, and the 52 shorted dummies are dropped. Every
wiring capacitor stays. On the first 12 us of the gated testbench at typical (one ngspice run
each, drawn ring and buffer extracted, 2026-12-21), Magic's own netlist, with 363 devices, took
250 CPU-s against 136 s with the bias schematic and 101 s merged, and read 7.9519 MHz against
7.9515 MHz merged. The merged groups carry one mismatch draw each, so the unit-to-unit steps of the trim
are judged by `make mc` on the schematic, where every trim unit is its own instance.

| Block | Size (um) | Drawing | Own row |
|---|---|---|---|
| itd_ring | 48.9 x 35.2 | one stage cell placed seven times in two folded columns, every ring link 5.04 um | code-12 frequency inside the band the trim can reach, 6.2 to 9.9 MHz |
| itd_bias | 114.7 x 122.4 | 7 x 17 common-centroid array of mirror units in a ring of 52 dummies, group switches and cascodes beside it | code-12 ring current, 1.04 to 2.17 uA |
| itd_buf | 12.7 x 7.1 | input inverter, Schmitt trigger and squaring chain in one row pair | tap-to-clk delay, at most 40 ns |
| itd_idle | 17.8 x 11.3 | timer capacitor as two fingers beside the squaring inverters | hold time, at least 300 ns |

The plots are `doc/layout_itd_*.png`, made by `layout/plot.py` from the built GDS.

## Tools

The project needs these on the machine: ngspice 45 with d_cosim and Icarus's `ivlng` library,
Icarus Verilog, Yosys with its slang front end and OpenROAD-flow-scripts under `$FLOW_HOME`,
Python 3 with numpy, pytest, matplotlib, gdstk and KLayout's module (`requirements.txt`), GNU
make, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run signoff/itd.toml` judges
every row of the specification at the typical, slow_cold and fast_hot corners and prints a
verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending` with its reason.

## Use

On a fresh machine with the tools above, two commands do the work:

```
make typ ITD=20u F=5k    # count of one period with channel A leading, main testbench, typical
make test                # unit tests, the counter's cases, and signoff run on every configuration
```

`make typ` builds the drawn blocks and the bias extraction it needs, prints an estimate of its
run time, runs the main testbench at typical with channel A leading alone (CI's main testbench
runs both orders and the gate-open reference), and prints the count whatever the row's verdict,
which belongs to `signoff run`. The testbench places its strobes from the tone period, so both
counted windows fall inside the counted period for an ITD of either sign up to 90 us at 5 kHz
and 120 us at 1 kHz and 2 kHz (`main_run.placement`, covered by pytest). The run time grows
with the ring's running time, 2 x |ITD| a period: measured run times are in the results above,
and the main testbench's limit is 360 minutes.

More targets run outside CI and record what they find. Their run times are in the datasheet.

```
make model      # the model testbench at typical: parameters, model count, transistor count, noisy events
make flow       # the counter through the stock OpenROAD flow, with its slack and violations
make layout     # gdstk drawings, the implant rules, then DRC, LVS and extraction through signoff
make corners    # block testbenches at the three corners and the crossings, into doc/corners.rst
make mc         # trim law under mismatch, 30 fixed-seed samples (doc/trim_mismatch.rst)
make datasheet  # the datasheet's curves, doc/curve_*.png, from the runs that doc/curves.py names
```

`make tables` sweeps nfet_01v8, nfet_01v8_lvt and pfet_01v8 into gm/ID tables and the ring into
stage-delay tables under `build/tables`, and `sizing/size.py` prints the first-cut sizes and
checks each corner's code-12 frequency against the trim window. `.ci/run` installs the Python
packages, checks that `make -n typ` on a clean tree builds what it simulates, runs `make test`,
and prints each bench's simulation time (`benches/bench_cpu.py`, from the `rusage time` line
that every deck prints) and the CPU time of the whole run. On our 8-core machine the CI run of
a9a273c took 47 minutes and 279.4 CPU core-minutes, of which the model testbench's three
corners read 67 minutes of simulation time; a `make corners` run shared the machine for its
first 33 minutes. Before the model, the CI runs of 4ab1d2c and 49c855a took 207.6 and 264.7
core-minutes, with the same main testbench reading 174 and 214 minutes of simulation time. The
CPU time of one run grows with everything else the machine is doing, so we compare it only
between runs on one machine and say what else was running. The CI run of cb42197 took 20.8
minutes and 118.5 CPU core-minutes with nothing else running, and its unchanged main testbench read
66.4 minutes of simulation time against 174 and 214, so the machine or its load differed and
this run is not compared with the runs above.

Two studies run outside CI and are recorded in `doc/`. `python3 benches/convergence.py --corner
slow_cold` runs the gated testbench on several transient settings side by side and prints the
table of `doc/convergence.rst` (about 30 minutes on 6 cores, most of it the 0.2 ns reference run). `python3 benches/main_hold.py`
runs the main testbench at fast_hot three times, the last two with the first counted window
closing just past the ring tap's rising and falling crossings, and prints what the 80 us hold
after it did (about 22 minutes, recorded under DR7 in `doc/design_review.rst`).

## Known issues

Rules of the kit or of the project that `signoff` does not check, and that a drawn block misses,
are listed here by the name of their signoff item. None is listed now. The implant enclosure
rules nsd.5a and psd.5a are of this kind and are met (see Layout).

## Ports of itd_frontend

| Port | Direction | Description |
|---|---|---|
| in_a, in_b | input | channel signals, 1 Vpp about 0.9 V, from 10 kOhm sources |
| vref | input | 0.9 V reference, the comparators' common mode (low impedance, shared by both) |
| iref | input | 1.0 uA reference current into the pin; the pin sits at 0.61 V typical, 0.67 V slow_cold and 0.55 V fast_hot (bias testbench, schematic) |
| en | input | enable, active high; low stops every static current |
| trim0 to trim4 | input | ring current trim code, binary weighted, static; code 12 is typical |
| halt | input | from the counter: stops the ring while the accumulator is saturated |
| cmp_a, cmp_b | output | comparator outputs, full swing |
| window_d | output | cmp_a XOR cmp_b after one delay gate |
| idle | output | high once the ring's gate has been low for the hold timer's delay (0.7 to 1.3 us) and the window is closed |
| clk | output | shaped, inverted ring tap into sky130_fd_sc_hd |
| vdd, vss | supply | 1.62 V to 1.98 V, -20 C to 85 C |

## Counter

`rtl/itd_counter.sv` has flops only, each clocked by one of five clocks: clk (the ring), strobe,
idle, cmp_a and cmp_b. Asynchronous reset comes only from rst_n. Nothing is timed between the
clocks, so every crossing relies on an order of events that the analog side guarantees:

| Crossing | What makes it safe | Checked by |
|---|---|---|
| direction (cmp_a, cmp_b flops) into the accumulator | the direction changes only at a window's opening edge, and the first counted clk edge comes later | row direction_setup: window_d rising to the first rising clk edge |
| accumulator into count (strobe, idle flops) | transfers happen only while idle, when no clk edge comes | row idle_order: idle rises after the last clk edge of every window |
| clear request into the accumulator | the request toggles only while idle and is taken at the next counted clk edge, which counts from zero | review_cases |
| halt out to the gate | halt is the saturated flag with no transfer pending, and an epoch flop keeps it free of glitches | review_cases (stuck window, then a 20 us window of each sign) |

The direction comes from four flops, one on each edge of each comparator line. Each samples the
other line, which is steady when its own line switches, so coincident edges of both lines and a
reset released at any levels still give the next window the right sign. A strobe while idle
transfers at once; a strobe inside a window leaves a request that idle's next rise serves. A
saturated accumulator raises halt, which stops the ring, and halt falls as soon as a transfer is
pending, so a window that never closes still lets a strobe through. window_d stays in the port
list for the glue's sake but the counter does not use it.

`flow/run.py` takes the counter through the kit's stock OpenROAD flow on sky130_fd_sc_hd (config
and SDC in `flow/`). With its bias settled, the ring reaches at most 14.1 MHz at code 31 for a
ring trimmed at code 7 (fast_hot) with 20 percent of drift, and 16.1 MHz even for one trimmed at
code 0, so the SDC declares it at 50 ns (20 MHz). That bound does not cover start-up: while en is
low the bias holds its mirror gate pgate_ring at vss, so for about 1.5 us after en rises, until the
bias has settled (1.25 to 1.48 us, Design failures, Bias reference and start-up), a ring let
run meanwhile clocks the counter several times faster than its settled rate. The datasheet's
operating conditions keep readings out of that time. The strobe, idle and comparator-line clocks
get the same period, and all five are asynchronous groups. The `flow` bench times the routed
netlist with OpenSTA at the slow and the fast Liberty corner, one corner at a time with a 5
percent derate, and counts routing and antenna violations.

## Model and logic testbench

`model/itd_frontend_model.sv` has the front end's ports and instantiates the counter's RTL. Its
comparators are thresholds with hysteresis, offset and delay, the glue has its delays, and the
ring is a phase that advances at the settled frequency while the gate is open, holds while it is
closed and loses the measured time at each hold. The `model` testbench (`benches/model_run.py`)
measures those parameters at the corner from short runs of the blocks as they sit in the front
end, runs the model in Icarus on the main function, runs the transistor main deck with channel A
leading, and prints `agreement_pct`. The locked model row takes its figure from the main
testbench instead, which does not print it yet, so the row is not measured and this figure stands
in. The model testbench also prints `rms_error_us` over 200 noisy events. That
noise is an estimate from a `.noise` run of the comparator with its 10 kOhm source, because
ngspice's devices are silent in a transient, and it is drawn with a fixed seed. The comparator
testbench runs the model's comparator deck alone and holds the hysteresis to the plan's 10 to
20 mV.

The `logic` testbench runs the reset test and `tests/cases/logic_bench.sv`, a self-checking
testbench around the model with its typical parameters. Its 34 cases release reset in each
quarter of the tone period in both channel orders, count ITDs of both signs at 1, 2 and 5 kHz,
saturate the counter at both ends and read the count after it, strobe inside a window and 10 ns
either side of idle's rise, and make a comparator chatter near a crossing.

Four faults are planted in copies of the project (`tests/faults/`), each a slip a designer could
make: a slipped decimal point in the bias's share resistor, a gate net slip in the drawn buffer, the
comparator's load widths swapped, which removes its hysteresis (the comparator row must refuse
it), and a saturation test against the wrong end in the counter (the logic testbench must refuse
it).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | itd_comp, itd_ring, itd_buf, itd_bias, itd_idle and the top level itd_frontend |
| `layout/` | the gdstk primitives (`sky130.py`), one drawing script a block, the script that merges the extracted bias's parallel devices, and the plot script |
| `rtl/` | the counter |
| `model/` | the real-number model of the front end and its testbench for the main function and the noisy events |
| `flow/` | the counter's OpenROAD configuration, SDC, timing script, flow script and the routed netlist's converter to SPICE |
| `benches/` | the sign-off testbenches, their post scripts and measurement code; `blocks/` holds each block's own testbenches |
| `sizing/` | table sweeps and the sizing script |
| `signoff/` | the system configuration, one configuration a drawn block, the locked limits and the pending list |
| `tests/` | unit tests, `cases/` (the counter's sequences, the reset test and the logic testbench around the model), `faults/` (planted bugs) |
| `doc/` | datasheet and its curves, design review table, design failures, convergence, trim mismatch, corners and the layout plots |
