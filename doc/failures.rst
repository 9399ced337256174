Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix that was
made. Figures name the run that showed them.

Counter stayed unknown after a reset from time zero
---------------------------------------------------

The main testbench first held ``rst_n`` low from t = 0. Icarus saw no falling edge, so the
asynchronous resets of ``itd_counter`` never acted and every output stayed unknown (an Icarus run
with a ``$monitor`` inside d_cosim). The testbenches now start ``rst_n`` high and pulse it low
for 2 us, which is what a power-on reset generator does too.

Second counter instance had no ports
------------------------------------

With one d_cosim instance for each channel order in one deck, the second printed "This VVP
simulation has already run and can not be reused" and got no ports, because Icarus runs once in
an ngspice process. Each channel order now runs in its own ngspice process, started side by side
by ``benches/main_run.py``.

Main testbench ran past 20 minutes
----------------------------------

The first main deck held both channel orders and the gate-open reference, about 1,560
transistors, and did not finish in 20 minutes. Three causes were found. Every bias unit was its
own instance (234 devices a bias), and the window glue had 16 delay gates. With XSPICE devices
present ngspice lowers trtol from 7 to 1. And the ring converges slowly, about 16 Newton
iterations a timepoint at a 20 ns step limit, at about 8 ms an iteration for the whole deck. The
bias groups are now written with ``m`` (73 devices), the glue has six delay gates, the main run
sets ``xtrtol`` back to 7, and the two channel orders and the reference run as three processes
in parallel. The main testbench at typical then took 11.5 minutes of wall time (23 minutes of
CPU). The skew testbench carries the comparators, the bias and their loads but no ring.

Measures with ``param=`` read "failed"
--------------------------------------

``.meas tran NAME param='...'`` printed its value and then "failed" on a second evaluation, so
the figure had no value. Parameters are now carried into the log by 0 V marker sources and
``echo``, and supply averages come from the post scripts.

Delay chain too short for the buffer's in-flight edge
-----------------------------------------------------

The counter first froze its clock in a latch while ``idle`` was high, with ``idle`` about 5 ns
after the gate's fall. The ring's clk comes 23 to 34 ns after the tap crosses mid-supply
(ring_freq block testbench, typical), so an edge in flight when the gate closes would have been
held back and counted in the next window, with the other direction. The latch was removed. A
held tap is kept from drifting by the ring's keepers instead, and the counter's own case with
stray edges while idle is a listed miss.

Ring frequency drifted past 20 percent at a fixed current
---------------------------------------------------------

With the first-cut bias, which feeds the ring a current fixed by iref, the drift testbench read
12.1, 10.4, 9.8 and 21.8 percent at (1.62 V, -20 C), (1.98 V, -20 C), (1.62 V, 85 C) and
(1.98 V, 85 C) at typical (``signoff sim signoff/itd.toml drift --corner typical``, schematic),
against 20 percent. Each node swings by about 2 vdd - Vtn - Vtp a period, so the frequency at a
fixed current falls as vdd rises. The bias now makes three quarters of the ring reference from
(vdd - Vgs) / R through a 740 um res_high_po_0p35 and an NMOS diode at the starving size, ahead
of the trim array. The same testbench then read 0.3, 0.2, 2.2 and 12.6 percent at typical.

Count judged against a reference on another step limit
------------------------------------------------------

After the main testbench was split into three runs, the reference ran with a 2 ns step limit
and the channel orders with 20 ns. The ring's simulated frequency depends on the step limit by
about one percent, so typical read 318 counts against an expected 321.5 (3.5 counts of error in
a signoff run). All three runs now share a 5 ns limit.

Standby current of 2.3 uA at slow process and 85 C
--------------------------------------------------

The standby testbench read 2,340 nA at slow_cold with 85 C (a first full run of the benches),
against 23 nA at typical. Separate ammeters put all of it in the six
``sky130_fd_sc_hd__dlygate4sd3_1`` delay gates, 389 nA each. The kit's model of that cell's long
high-Vt PMOS falls in a bin whose parameters fail ngspice's model check at ss (Pclm negative),
which signoff's start-up file leaves unchecked, so the figure is a model artefact rather than a
leakage we can trust. The glue now uses ``sky130_fd_sc_hd__dlygate4sd2_1``, which reads 8 pA in
the same test.

Trim search trimmed at the row's temperature
--------------------------------------------

The first drift runs found a different best code at every temperature (11 at -20 C, 17 at
85 C), so each point was compared with a trim made at its own temperature. ngspice's ``reset``
reloads the header's ``.temp`` and undid the ``option temp`` set before it. The search now sets
the temperature after ``reset``, and all four points of a corner share one code.

Ring testbenches integrated too coarsely
----------------------------------------

The first cut's ring decks ran with fixed step limits of 5 to 20 ns and default tolerances. On a
ring that limit is far too coarse. Steps were rejected and retried, the gated deck needed 16
Newton iterations a point, and the same deck rerun at slow_cold on 2026-12-21, before the ring's
capacitors moved, saw periods from 121 to 274 ns cycle to cycle. The gated count missed by 9.3
counts at slow_cold (signoff run of 2026-12-20), and the main deck put code 12 at 7.85 MHz, so
``make typ`` printed 314. Both were artefacts of the integrator. Every
deck that holds the ring now runs with ``reltol=1e-4 trtol=1`` and a 50 ns step cap, chosen
from the convergence run in ``doc/convergence.rst``. On those settings the gated count reads
0.76 counts at slow_cold and code 12 sits on 8.00 MHz after its capacitors were moved.

Gear integration looked converged at the slow corner only
---------------------------------------------------------

With ``method=gear`` and ``reltol=1e-4`` the gated deck at slow_cold came within 0.034 percent of
a 0.2 ns run, but the same setting read 0.5 percent slow at typical (``doc/convergence.rst``).
We did not look for the cause. Settings are therefore judged at two corners, and trapezoidal
integration with ``trtol=1`` was kept.

Idle rose before the last clk edge of a window
----------------------------------------------

``idle`` followed the gate's fall by four delay gates, about 1.1 ns. The idle testbench at
slow_cold (``signoff sim signoff/itd.toml idle --corner slow_cold``, schematic) showed clk edges
up to 279 ns after the gate fell, because the keepers round a held tap across the buffer's
threshold after the ring has stopped, and nine of ten windows had a clk edge after idle rose. A
strobe could then copy a count that was still changing. ``idle`` now waits for the hold timer
``itd_idle``, a capacitor charged from the vbp mirror, so its delay follows the keeper currents
over the corners, and the counter ignores clk while idle. A first timer of 86 fF gave 175 ns at
slow_cold, short of the worst edge, and its capacitor was made five times larger.

Drawn buffer was 60 percent slower than its schematic
-----------------------------------------------------

The first drawing of ``itd_buf`` put 1.06 fF between ``in`` and the Schmitt output ``so``, from
keeper gate contacts on ``so`` and drain columns running beside ``in``. The tap-to-clk delay
went from 31 ns to 71 ns at typical and 147 ns at slow_cold (extracted, ``signoff run
signoff/itd_buf.toml``), about 40 ns for each fF. One ``in`` contact for each stack with the
other gate tied by poly, keeper contacts at the far end of the gate, and ``vbp`` routed between
``in`` and ``so`` brought it to 0.38 fF and 49 ns. Spacing alone helps little: two parallel met1
wires 2 um long extract 0.17 fF at 0.26 um and still 0.07 fF at 1 um apart.

Contacts and vias placed at the contact pitch broke the spacing rules
---------------------------------------------------------------------

In the buffer's first drawings, mcons placed at the licon pitch of 0.34 um broke the 0.19 um
mcon spacing (ct.2), two vias of one net 0.06 um apart merged into one non-square via
(via.1a_b), and two via pads on one met2 track 0.08 um apart left a notch (m2.2). mcons now have
their own pitch of 0.36 um, stubs of one net within a pad's width share a via, and close pads
are bridged.

Enable dropped inside a window left the keepers drawing microamps
-----------------------------------------------------------------

The keepers' sense inverters followed the gate alone, so with en dropped while a window was open
they stayed powered while vbn and vbp went to their off rails, and a node left near mid-supply
made the unstarved sense inverter conduct. The standby testbench, changed to drop en at 25 us
inside an open window, read 7.2 uA at fast_hot with nodes up to 614 mV from a rail on the first
cut's ring. The keepers now run on hold (en and not gate), and every node is parked on a rail
with en low, alternating around the ring from n1 low. The same testbench reads 155 nA with every
node within 0.01 mV of its rail (schematic, ``signoff sim signoff/itd.toml standby --corner
fast_hot``).

Keepers on every stage slowed the ring
--------------------------------------

Making the seven stages alike put a keeper and two standby pulls on every node, which slowed the
ring by 5.2 percent (7.58 MHz at code 12, ring_freq testbench, typical, schematic). The MOS
capacitors went from W=0.965 to W=0.895 to centre it again.

Drawn ring was 10 percent slower than its schematic
---------------------------------------------------

Each ring node of the drawn ring carries about 6.55 fF of wiring, against the 1.5 fF estimate,
mostly the stage's own output strap across its devices. The ring ran at 7.17 MHz at code 12
(``signoff sim signoff/itd_ring.toml ring_freq --corner typical``, extracted) where its
schematic read 7.98 MHz. The MOS capacitors went to W=0.72 and, once the buffer's lighter input
stage had taken about 6 fF off the last node, to W=0.845, which reads 8.02 MHz on the same
testbench.

Bias reference and start-up
---------------------------

A standard NMOS iref switch, with its source lifted 0.66 V by the wide-swing input, dropped
0.4 V at slow_cold and put the pin at 1.05 V, so it became an lvt device. Standard-Vt trim units
with pgate_ring pulled to vdd while disabled settled in about 2.9 us, because pgate_ring slews
1 V on the 1 uA of the reference. pgate_ring is now held at vss while disabled, so the
reference units charge it at full Vsg, and the units are L=10, which settles in 1.25 to 1.48 us.
The lvt feed of the cascode-gate diode leaked about 7 nA at fast_hot with en low and got a
standard-Vt series switch.

Bias written unit by unit made every testbench four times slower
----------------------------------------------------------------

The first unit-by-unit bias placed 119 units of three devices each and 52 dummy units, 573
devices where the grouped bias had about 75. An 8 us stretch of the gated testbench at slow_cold
took 192 s against 47 s with the grouped bias (one ngspice run each on the same ring and
buffer), which the CI budget could not carry. The array now holds mirror devices alone: every
trim unit is its own instance, the reference and always-on groups are written with ``m``, each
group has one series switch and one cascode beside the array, and the dummies are drawn but not
simulated. The same stretch took 45 s.

Drawn buffer lost the ring at slow_cold
---------------------------------------

With the ring and the buffer both drawn, clk made only 5 edges in the gated testbench at
slow_cold (``signoff sim ... gated --corner slow_cold``, extracted). The Schmitt trigger's
starving devices, at 0.42 of the bias diodes, charged its output too slowly for a ring half
period of about 80 ns once the drawn input-to-output capacitance was added. They now copy the
diodes 1:1 at L=0.84, and the buffer's tap-to-clk delay is 34, 40 and 32 ns at typical,
slow_cold and fast_hot (``signoff sim signoff/itd_buf.toml buf_delay``, extracted), where it was
49, 66 and 45 ns.

Last ring stage resumed slowest after a hold
--------------------------------------------

With the ring and buffer drawn, the gate resumption at slow_cold read 20.46 ns against 20 ns
(``signoff sim signoff/itd.toml resume --corner slow_cold``, extracted): two of the ten hold
phases left the last stage to move first, and that stage also carried the Schmitt trigger's four
input gates, the buffer's input keeper and their wiring, about 6 fF more than a ring node. The
buffer now starts with a minimum inverter, the ring's own keeper on the last stage replaces the
buffer's input keeper, and the tap carries 0.29 fF of wiring. The same testbench read 12.1 ns
with this buffer as a schematic.

Contact pads between grid points failed the ring's DRC
------------------------------------------------------

With the ring's MOS capacitors at W=0.845, the centres of their contacts fell between points of
the 5 nm grid. The layout primitives snapped each contact pad inwards, so the pad lost part of
its enclosure of the cut, and the CI run of 259837a failed on the ring's Magic DRC alone. Pads
now snap outwards from the cut, which keeps the enclosure at any width.

Implant edges between grid points broke nsd.5a and psd.5a
---------------------------------------------------------

A tap strip is 0.295 um tall, so its edges fall between points of the 5 nm grid, as do some
device edges. The layout primitives snapped the tap or diffusion and its implant each on its own,
so the two could round apart and leave 0.120 um where the kit's rules need 0.125. On the blocks
of bc9ac57 ``layout/implants.py`` read 13 such places on nsdm and 4 on psdm in the bias, and 1,
1 and 8 on psdm in the buffer, the hold timer and the ring. signoff's DRC check does not report
these rules. Implants, threshold layers and wells are now drawn around the diffusion as it lands
on the grid, and ``make test`` runs the implant check on every drawn block.

Extracted bias doubled the CPU time of every system testbench
-------------------------------------------------------------

Magic writes each finger, unit and dummy of the drawn bias as its own device (363, with 572
wiring capacitors). The first 12 us of the gated testbench at typical took 250 s of CPU with
that netlist against 136 s with the bias schematic (one ngspice run each, the same drawn ring and
buffer), so the system testbenches had kept the schematic. The bias is now simulated from the
same extraction with its parallel devices merged into one device with ``m`` and the kit's
``mult``, and its 52 shorted dummies dropped (``layout/merge_parallel.py``, 91 devices, every
wiring capacitor kept). The same 12 us took 101 s, and the ring's settled frequency moved from
7.9519 to 7.9515 MHz, with the last clk edge 0.06 ns apart.

Extracted bias put code 12 0.6 percent low
------------------------------------------

With the drawn bias in the system testbenches, code 12 read 7.952 MHz at typical (``signoff sim
signoff/itd.toml trim --corner typical``, extracted), because the drawn bias gives the ring 0.6
percent less current than its schematic. The ring's MOS capacitors went from W=0.845 to W=0.835,
and the same testbench reads 8.005 MHz. W=0.825 had read 8.059 MHz.

Skipping converged devices moved the ring by 1 percent
------------------------------------------------------

ngspice's ``bypass`` option, which skips the evaluation of a device whose terminal voltages have
not moved, cut 20 percent off the gated testbench but put the settled frequency at typical
0.87 percent above the 0.2 ns run, with three gates one edge over (convergence run of
2026-12-21 with the bias as a schematic). It is not used.

CI over its CPU budget
----------------------

The CI run of 207b8b8 used 256.9 core-minutes against 180. Most of it went to ring cycles: the
trim and drift testbenches ran 84 ring runs of 5 us, because every drift point simulated codes 0
and 31 and two candidates at 1.8 V and 27 C again, and both candidates at its own supply and
temperature, all with the ring running through the bias's 1.3 us of settling. The search now
starts at code 12 and stops once two adjacent codes bracket 8 MHz (two runs at typical), drift
runs only the best code at its own point, and the gate stays shut until the bias has settled.
The trim testbench at typical took 100 s of CPU for its two runs. The drawn bias with its
parallel devices merged is also cheaper to simulate than the schematic, and the ring testbenches
use the KLU solver. The CI run of 18555f9 then used 178.4 core-minutes, too close to the limit,
so the ring's running time was cut where no row depends on it: the resumption testbench runs
2.1 periods between holds instead of 8.1 (worst resumption 13.265 ns at slow_cold in the CI
run of 61424af against 13.264 ns in that of 18555f9, extracted), the standby testbench opens its window 3 us before en drops instead of 10 us,
and the trim runs and the main testbench's gate-open reference stop at 4.5 and 6 us.

Gated and resumption testbenches sampled by luck
------------------------------------------------

Every gate of the gated testbench lasts a whole number of ring periods plus the same fraction,
so all nine holds closed at the same phase and the count landed just under its expectation by
the luck of the ring's start phase (320 against 320.20 at typical, 256 against 256.45 at
slow_cold in the CI run of 5e75ea2). The resumption testbench's runs between holds all lasted
263.5 ns, so it visited one or two of the ring's 14 held states. The gated post script now reads
the ring's fractional phase at the first opening and the last close from the clk edges around
them, prints the loss per hold and judges the count at the worst start phase, and its gates are
4.000 us at mid-supply where they were 4.001 us. The resumption testbench is a command bench
that closes its holds from the tap crossings of a first run, so that every state is held once,
and it fails unless 14 distinct states were held.

Frequency reads that could not read a slow ring
-----------------------------------------------

The trim, drift and gated free-run reads took 16 or 24 periods in runs sized for 8 MHz, so they
could not read a ring below about 6.8 MHz (trim and drift) or 6.25 MHz (gated), while the drift
row admits 6.27 MHz and slow_cold's code-12 ring runs at 6.41 MHz. A check that can't run fails,
so an in-spec ring would have failed its testbench. Each read is now sized from 6.2 MHz: trim
and drift read 8 periods from 2.0 us in runs of 3.47 us (8 periods read 0.000 to 0.044 percent
above 16 on the stored waveforms of the CI run of 5e75ea2 at the three corners), the gated free
run 22 periods between 2 and 6 us, and the ring's own testbench 16 periods ending by 5.3 us.
Each has a pytest at 6.2 MHz.

make typ failed on a fresh clone and timed out in the upper half of its range
-----------------------------------------------------------------------------

``make typ`` built only the RTL, so on a fresh clone the run stopped for want of the merged bias
extraction, and the main testbench's 45-minute limit stopped 100 us at 1 kHz, 80 us at 5 kHz and
-60 us at 2 kHz with no count. ``typ`` now depends on the drawn blocks and the extraction (CI
checks ``make -n typ`` on a clean tree), runs only the A-leading order that it prints, caps the
main deck's step at 1 us through the holds, prints an estimate of its run time first, and the
main testbench's limit is 180 minutes. On ITD=-30u at 5 kHz, typical, the A-leading run read
-480 before and after, with 115,937 and 113,114 timepoints; the whole of ``make typ`` went from
three runs of 3162 CPU-s in all to one of 1336 s (``signoff sim`` runs of 2026-12-21 with every
core busy). The rest of the cost is the ring itself: about 1770 timepoints a microsecond of
running, with device evaluation 74 percent of the run time, so saved vectors and the bridge and
d_cosim events had little left to give. Two slips were met on the way. A first estimate option
took a negative ITD for an option (``--estimate -30u 5k``), so it is written ``--itd=-30u``. A
first too-early case of the window test still fitted 8 periods before the old 4.5 us stop, so it
passed; it now ends 0.1 us before the stop time.

CPU times from a loaded machine
-------------------------------

Two runs of the same deck side by side read 1712 and 1367 CPU-s with the same count of
timepoints, because the shared cores were loaded unevenly. Run costs in these notes are therefore
compared by timepoints, and CPU only between runs made at the same time. The review's 0.5
CPU-minutes for each microsecond of ring running was read on such a machine; the A-leading run at
-30 us measured 20.8 s a microsecond, about 0.35 CPU-minutes.

Loss per hold over the plan's 5 ns at slow_cold
-----------------------------------------------

The repaired gated testbench reads a loss of 10.77 ns a hold at slow_cold against the plan's
budget of 5 ns (2.43 ns at typical and a gain of 5.45 ns at fast_hot; ``signoff sim`` runs of
2026-12-21, extracted). A short study (``benches/blocks/ring_loss.py``, the gated deck cut after
four gates, with and without 3 pF on vbn and vbp) showed that the kicks of the gate switches into
the bias lines play no part, and the node waveforms showed the cause. While the ring runs, each
keeper's PMOS feedback branch sits precharged to vdd because kb is clamped low, and when hold_b
falls XKPF dumps that charge on the node (0.14 to 0.2 V up at slow_cold); the sense inverter's
switch adds a second kick. Nodes well below the sense threshold were therefore rounded up, and a
restart from a rail costs 0.79 to 1.23 stage delays against one in the free run. The loss
depends on where the close falls within its state. A sweep of 40 holds at spread phases
(``benches/blocks/hold_phase.py``, extracted) reads a mean of 5.62 ns at slow_cold (-9.61 to
+13.98 ns) and 2.93 ns at fast_hot (-4.91 to +12.81 ns), so the gated testbench, whose holds all
close at one phase a corner, samples one point of a sawtooth. Three attempts were made and none
is kept:

1. The enable switches of the sense inverter moved to its kb side, to remove the second kick.
   Tried on the extracted netlist with its gate nets swapped, not drawn. The sweep's mean loss
   went from 7.14, 6.09 and 0.71 ns to 6.09, 5.56 and 3.84 ns at typical, slow_cold and
   fast_hot (12 holds), the range stayed 16 to 19 ns, and the ring ran 0.3 percent faster.
   Dropped, because the feedback branch's kick remained.
2. The stage switches turn off some nanoseconds after the gate falls, timed by a node charged
   from a copy of the vbp diode, while hold still follows the gate, so the kick lands while the
   ring still drives the node. On the study the means became -1.59, +1.57 and +0.63 ns. Drawn,
   the ring passed its own sign-off (code 12 at 8.077, 6.456 and 7.634 MHz), but 12.5 fF of
   wiring on the delay node tripled the extra run, and the gated testbench read -11.53 ns a
   hold at slow_cold and -14.84 ns at fast_hot, missing the row (1.547 and 1.553 counts).
   Dropped.
3. Attempt 2 redrawn with the delay node's tracks only between their vias. DRC, LVS and
   extraction passed. The gated testbench read 2.39, -0.05 and -5.44 ns a hold and count
   errors of 0.802, 0.544 and 0.546 at typical, slow_cold and fast_hot, and the 40-hold sweep
   -1.48 ns at slow_cold (-8.32 to +5.92 ns). It was not kept, because the resumption testbench
   places each close (j + 0.5) stage delays after a tap crossing, and with the delayed turn-off
   the ring moves on by up to a stage, so it held only 0 and 2 distinct states at slow_cold and
   fast_hot and failed. The 5 ms hold at fast_hot and the standby current were not run on it.

The loss stays over the budget at slow_cold and is listed in ``signoff/pending``. Attempt 3
needs a resumption testbench that places its closes from the measured extra run.

Flow spent ten minutes routing 400 cells
----------------------------------------

The first flow took 686 CPU-s, 537 of them in detailed routing. Pin access is slow in this
OpenROAD build (about 1.5 s for each unique instance) and ran twice, and the clock tree builder
took the gates that idle feeds for sinks and added 74 delay buffers to balance the flops against
them (124 clkbuf_2 in all, 301 violations at the first routing pass). The tree is now built
without insertion delay on the five clock nets only, pin access asks for one access point a pin
and runs once, and detailed routing reuses it. The flow took 160 CPU-s with 19 clkbuf_2 and the
same three rows met (setup slack 13.884 ns, hold slack 0.293 ns, no violation; one core, loaded
machine).

Standby testbench with the routed counter ran out of time
---------------------------------------------------------

With the routed counter's 3,500 transistors in the front end's 50 us standby deck, every
timepoint cost ten times as much and the run did not finish within 30 minutes at fast_hot. The
counter is static in standby, so the standby bench now runs two transients at the corner: the
front end's deck as before, and a few microseconds of the counter alone with its inputs held at
the levels that the front end's run shows after en drops and a reset pulse first. It prints both
currents and their sum. A first counter-only run took 9.6 CPU-minutes because it lacked
signoff's start-up file and spent 562 s expanding the kit's subcircuits; through signoff's header
it takes about a minute.

make typ's first estimate was too short by half
-----------------------------------------------

The first estimate of ``make typ``'s run time took its cost from the A-leading run at -30 us and
5 kHz (20.8 CPU-s a microsecond of ring running) and said 64 minutes for -90 us at 5 kHz. That
run took 117 CPU-minutes, with the same 1720 timepoints a microsecond at 22 ms each against
11.8 ms, on a machine whose cores were all busy. With the 45-minute limit raised to 180 only
from the first estimate, 120 us at 1 kHz would have needed 233 minutes on a machine 1.5 times
slower. The estimate now takes 38 s a microsecond from the -90 us run, which puts 120 us at
1 kHz at 155 minutes (it took 152 CPU-minutes), and the limit is 360 minutes.

Gated testbench over its time limit in CI
-----------------------------------------

In the CI run of 355b9fc the three gated runs stopped at signoff's default limit of 30 minutes of
wall time, so the gated row was not measured and the run failed. With the kit's extracted flop
on clk the deck costs more than with the flop's schematic (1242 CPU-s at slow_cold against about
800), and it ran beside eleven other simulations on eight cores. The gated bench now has a
75-minute limit. The CI runs of 49c855a and later passed with it.

CI over its CPU budget after the review repairs
-----------------------------------------------

The CI run of 49c855a passed but took 264.7 CPU core-minutes, 11.9 percent over the 236.5 of
5e75ea2, where the budget allowed 10 percent. The resumption holds, the standby counter and the
flow had been added, and the gated, resumption, trim and drift decks loaded clk with a flop from
the kit's layout, whose internal nodes switch at every clk edge. The routed counter's clk pin
drives one ``clkbuf_2``, so that cell now loads clk (gated at slow_cold 474 against 534 CPU-s,
1.4513 against 1.4504 counts, ``signoff sim`` side by side), and the trim search stops at a code
within 0.5 percent of 8.00 MHz (drift at slow_cold 3 runs a point against 4, same figures). The
CI run of 4ab1d2c took 207.6 core-minutes, although part of that drop is the machine's load: the
unchanged main testbench read 174 minutes of simulation time against 214.
