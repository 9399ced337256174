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
the real-number model is not built. The main function figures at typical come from a
`make typ ITD=20u F=5k` run on these cells, those at slow_cold and fast_hot from
`signoff sim signoff/itd.toml main --corner slow_cold,fast_hot`, and the others from a whole
`signoff run signoff/itd.toml` on the same cells on 2026-12-20.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Main function, typical (count error over one period) | at most 2 counts | 0.08 counts: 314 and -314 against 313.9 expected from the settled 7.85 MHz | met |
| Main function, every corner | at most 2 counts | 1.73 fast_hot, 1.05 slow_cold, 0.08 typical | met |
| Supply current with the 5 kHz tones, iref included | at most 40 uA | 12.1 uA, typical | met |
| Gated count, ten 4 us gates | at most 1.5 counts | 1.04 typical, 2.93 fast_hot, 9.28 slow_cold | missed at two corners |
| Gate resumption, worst of ten hold phases | at most 20 ns | 16.3 ns, slow_cold | met |
| Frequency at the best code, 1.8 V and 27 C | 7.84 to 8.16 MHz | 7.94 (code 11), 8.06 (code 16), 7.95 (code 8) at typical, slow_cold, fast_hot | met |
| Drift from the trimmed value | at most 20 % | 15.4 %, fast_hot at 1.98 V and 85 C | met |
| Skew sigma at 1 kHz, 30 mismatch samples | at most 1.0 us | 0.52 us, typical | met |
| Standby with en low at 85 C (stretch) | at most 200 nA | 146 nA, fast_hot (counter not included) | met |
| Model agreement, logic bench and reset, flow slack and routing | | not built | pending |
| RMS delay error, model (stretch) | at most 0.3 us | not built | pending |

The first cut's own blocks measure as follows on their block testbenches in `benches/blocks/`
(typical unless named): comparator hysteresis 14.5 mV (11.3 mV at fast_hot), threshold sigma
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

`make typ` prints the count only. For the defaults it should print 320 within one count, but it
prints 314 today: the count tracks 2 x ITD times the settled frequency within 0.08 counts, and the
ring settles at 7.85 MHz at code 12 under the main testbench's 5 ns step limit (the trim
testbench, on a 1 ns limit, reads 8.08 MHz at the same code). This stands in `signoff/pending`.
The testbench keeps the start-up window and the two counted windows apart for ITD up to 90 us.
`make tables` sweeps nfet_01v8, nfet_01v8_lvt and pfet_01v8 into gm/ID tables and the ring into
stage-delay tables under `build/tables`, and `sizing/size.py` prints the first-cut sizes and
checks each corner's code-12 frequency against the trim window. `.ci/run` installs the Python
packages and runs `make test`.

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
