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

With one d_cosim instance for each channel order, the second printed "This VVP simulation has
already run and can not be reused" and got no ports, because Icarus runs once in an ngspice
process. The main testbench now drives ``benches/counter_pair.sv``, which holds both counters
behind one input and one output vector.

Main testbench ran past 20 minutes
----------------------------------

The first main run had about 1,560 transistors: every bias unit was its own instance (234
devices a bias) and the window glue had 16 delay gates. The kit's devices cost about 6 us each
per Newton iteration, so 20 us of simulated time took 10 minutes. The bias groups are now written
with ``m`` (73 devices), the glue has six delay gates, the start-up window is 5 us instead of
20 us, and the gate-open reference copy runs for 6.5 us only. The skew testbench carries the
comparators, the bias and their loads but no ring.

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

Ring frequency drifted 22.7 percent at a fixed current
------------------------------------------------------

With I_ring fixed at 1.5 uA the ring ran 22.7 percent slow at 1.98 V and 85 C (ring_drift block
testbench, typical), because each node swings by about 2 vdd - Vtn - Vtp a period. The bias now
makes three quarters of the ring reference from (vdd - Vgs) / R through a 740 um
res_high_po_0p35, ahead of the trim array.

Standby current of 2.3 uA at slow process and 85 C
--------------------------------------------------

The standby testbench read 2,340 nA at slow_cold with 85 C (a first full run of the benches),
against 23 nA at typical. Separate ammeters put all of it in the six
``sky130_fd_sc_hd__dlygate4sd3_1`` delay gates, 389 nA each. The kit's model of that cell's long
high-Vt PMOS falls in a bin whose parameters fail ngspice's model check at ss (Pclm negative),
which signoff's start-up file leaves unchecked, so the figure is a model artefact rather than a
leakage we can trust. The glue now uses ``sky130_fd_sc_hd__dlygate4sd2_1``, which reads 8 pA in
the same test.
