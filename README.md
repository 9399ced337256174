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
                                                                   gate --[delay x4]--+-- idle --> counter

 clk, cmp_a, cmp_b, window_d, idle, strobe, rst_n --[itd_counter]--> count[11:0], overflow, halt
```

The analog blocks are hand-written SPICE on the kit's devices in `cells/`, one block a file, and
the glue between them is kit standard cells at transistor level in `cells/itd_frontend.spice`.
The counter is synthesisable SystemVerilog (`rtl/itd_counter.sv`) that runs inside ngspice
through d_cosim on Icarus.

## Results

Every figure below is from ngspice on the schematic: the hand-written cells with estimated wire
loads and the kit's standard cells at transistor level. Nothing is drawn or extracted yet, and
the real-number model is not built. The main function at typical comes from a
`make typ ITD=20u F=5k` run, and every other figure from `signoff sim signoff/itd.toml BENCH`
runs of each bench at its corners, all on the same cells on 2026-12-21.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Main function, typical (count error over one period) | at most 2 counts | 0.15 counts: 320 and -320 against 319.85 expected from the settled 7.996 MHz | met |
| Main function, every corner | at most 2 counts | 0.15 typical, 0.28 slow_cold, 0.34 fast_hot | met |
| Supply current with the 5 kHz tones, iref included | at most 40 uA | 12.1 uA, typical | met |
| Gated count, ten 4 us gates | at most 1.5 counts | 0.14 typical, 0.76 slow_cold, 0.34 fast_hot | met on the schematic, not yet extracted |
| Gate resumption, worst of ten hold phases | at most 20 ns | 14.8 typical, 9.5 slow_cold, 13.3 fast_hot ns | met on the schematic, not yet extracted |
| Frequency at the best code, 1.8 V and 27 C | 7.84 to 8.16 MHz | 8.00 (code 12), 7.97 (code 16), 8.02 (code 9) at typical, slow_cold, fast_hot | met on the schematic, not yet extracted |
| Drift from the trimmed value | at most 20 % | 15.4 %, fast_hot at 1.98 V and 85 C (12.7 typical, 8.1 slow_cold) | met on the schematic, not yet extracted |
| Skew sigma at 1 kHz, 30 mismatch samples | at most 1.0 us | 0.52 us, typical | met |
| Standby with en low at 85 C (stretch) | at most 200 nA | 146 nA, fast_hot (counter not included) | met |
| Model agreement, logic bench and reset, flow slack and routing | | not built | pending |
| RMS delay error, model (stretch) | at most 0.3 us | not built | pending |

Every testbench that holds the ring runs with `reltol=1e-4 trtol=1` (the `[spice]` options of
`signoff/itd.toml`) and a 50 ns step cap. The gated testbench at slow_cold on these settings
reads the settled frequency within 0.1 percent of a 0.2 ns run with the same edges in every gate,
where the first cut's fixed 10 ns limit had missed the gated row by 9 counts. The convergence run
and its table are in `doc/convergence.rst`.

The first cut's own blocks measure as follows on their block testbenches in `benches/blocks/`
(typical unless named), which still carry the first cut's fixed step limits and were not rerun
on the settings above: comparator hysteresis 14.5 mV (11.3 mV at fast_hot), threshold sigma
1.0 mV over 30 mismatch samples, 1.5 uA a comparator; ring 7.97 MHz at 1.5 uA before the
capacitors were trimmed, 2.8 uA with its buffer running and 1.3 nA held; buffer clk edges
0.82 ns; bias 1.50 uA at code 12 with codes spanning 0.800 to 1.317 of it.

## Tools

The project needs these on the machine: ngspice 45 with d_cosim and Icarus's `ivlng` library,
Icarus Verilog, Python 3 with numpy and pytest (`requirements.txt`), GNU make, the sky130A PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run signoff/itd.toml` judges
every row of the specification at the typical, slow_cold and fast_hot corners and prints a
verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending` with its reason.

## Use

On a fresh machine with the tools above, two commands do the work:

```
make typ ITD=20u F=5k    # count of one period with channel A leading, main testbench, typical
make test                # unit tests, the counter's cases, and signoff run on every configuration
```

`make typ` prints the count only, 320 for the defaults at typical (0.15 counts from 2 x ITD
times the settled frequency). It takes about 11 minutes, the two channel orders and the
gate-open reference running side by side. The testbench keeps the start-up window and the two
counted windows apart for ITD up to 90 us. A negative ITD is not placed correctly yet (listed in
`signoff/pending`).

`make tables` sweeps nfet_01v8, nfet_01v8_lvt and pfet_01v8 into gm/ID tables and the ring into
stage-delay tables under `build/tables`, and `sizing/size.py` prints the first-cut sizes and
checks each corner's code-12 frequency against the trim window. `.ci/run` installs the Python
packages, runs `make test` and prints the CPU time that it took.

Two studies run outside CI and are recorded in `doc/`. `python3 benches/convergence.py --corner
slow_cold` runs the gated testbench on several transient settings side by side and prints the
table of `doc/convergence.rst` (about 12 minutes on 8 cores). `python3 benches/main_hold.py`
runs the main testbench at fast_hot three times, the last two with the first counted window
closing just past the ring tap's rising and falling crossings, and prints what the 80 us hold
after it did (about 22 minutes, recorded under DR7 in `doc/design_review.rst`).

## Ports of itd_frontend

| Port | Direction | Description |
|---|---|---|
| in_a, in_b | input | channel signals, 1 Vpp about 0.9 V, from 10 kOhm sources |
| vref | input | 0.9 V reference, the comparators' common mode (low impedance, shared by both) |
| iref | input | 1.0 uA reference current, sunk by the IP and drawn from its supply |
| en | input | enable, active high; low stops every static current |
| trim0 to trim4 | input | ring current trim code, binary weighted, static; code 12 is typical |
| halt | input | from the counter: stops the ring while the accumulator is saturated |
| cmp_a, cmp_b | output | comparator outputs, full swing |
| window_d | output | cmp_a XOR cmp_b after one delay gate |
| idle | output | high once the ring's gate has been low for four delay gates |
| clk | output | shaped ring clock into sky130_fd_sc_hd |
| vdd, vss | supply | 1.62 V to 1.98 V, -20 C to 85 C |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | itd_comp, itd_ring, itd_buf, itd_bias and the top level itd_frontend |
| `rtl/` | the counter |
| `benches/` | the sign-off testbenches, their post scripts and measurement code; `blocks/` holds each block's own testbenches |
| `sizing/` | table sweeps and the sizing script |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, `cases/` (the counter's sequences) |
| `doc/` | design review table and design failures |
