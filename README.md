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

RESULTS_TABLE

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

`make typ` prints the count only (320 for the defaults, within one count of quantization). Its
testbench keeps the start-up window and the two counted windows apart for ITD up to 90 us.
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
