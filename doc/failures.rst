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
