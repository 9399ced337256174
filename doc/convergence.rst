Transient settings of the ring testbenches
==========================================

A current-starved ring is a hard case for a time-step integrator. Its nodes slew slowly for most
of a period and then the stage flips, so a step that is long enough to be cheap on the slow part
lands badly on the flip, gets rejected and is retried. The simulated period then depends on the
settings. With the first cut's fixed 10 ns limit the gated testbench at slow_cold saw ring periods
from 116 to 157 ns cycle to cycle, and the main testbench's 5 ns limit made ``make typ`` print 314.

We therefore run every testbench that holds the ring (main, gated, resume, trim, drift and
standby) with one set of settings:

* ``reltol=1e-4 trtol=1``, as the ``[spice]`` options of ``signoff/itd.toml``, so every deck and
  command testbench gets them through the corner's header;
* ``.tran 1n STOP 0 50n``, a step that the truncation error controls, capped at 50 ns so that it
  grows through the holds, where nothing moves.

ngspice lowers trtol to 1 by itself when XSPICE devices are present, so the main testbench with
its d_cosim counter runs on the same setting. The block testbenches in ``benches/blocks/`` that
hold the ring run with the same options and step cap. The buffer's delay testbench times a
single edge and caps its step at 5 ns.

Convergence run
---------------

The settings were chosen on the gated testbench at slow_cold, code 12: the settled frequency must
lie within 0.1 percent of a run with a 0.2 ns limit, and every one of the ten gates must hold the
same number of clk edges as in that run. The same comparison at typical, where the ring runs
faster, checks that the choice holds there too. Both tables below were printed by
``python3 benches/convergence.py --corner slow_cold`` and ``--corner typical`` (2026-12-21,
schematic, the ring with W=0.965 MOS capacitors) and pasted here with their titles in bold. CPU seconds are for one ngspice thread, with six to
eight runs sharing an 8-core machine.

**Gated bench at slow_cold, schematic, code 12 (8 runs, 19 minutes of wall time)**

.. list-table::
   :header-rows: 1

   * - Settings
     - Cycle, free run (ns)
     - Settled (MHz)
     - Against reference (%)
     - Gated edges
     - Gates unlike reference
     - Gated count error
     - Newton a point
     - CPU (s)
   * - ``.tran 0.2n 58u``
     - 144.5 to 144.7
     - 6.9169
     - +0.000
     - 276
     - 0 of 10
     - 0.68
     - 2.8
     - 547
   * - ``.tran 0.5n 58u``
     - 144.5 to 144.9
     - 6.9164
     - -0.007
     - 276
     - 0 of 10
     - 0.66
     - 3.1
     - 239
   * - ``.tran 1n 58u``
     - 144.0 to 145.0
     - 6.9133
     - -0.053
     - 276
     - 4 of 10
     - 0.53
     - 3.6
     - 117
   * - ``.tran 10n 58u``
     - 115.6 to 157.4
     - 7.0516
     - +1.947
     - 278
     - 5 of 10
     - 4.06
     - 16.4
     - 138
   * - ``.option reltol=1e-4 .tran 1n 58u 0 50n``
     - 144.3 to 145.2
     - 6.9071
     - -0.141
     - 276
     - 4 of 10
     - 0.29
     - 5.1
     - 162
   * - ``.option reltol=1e-4 method=gear .tran 1n 58u 0 50n``
     - 144.2 to 145.0
     - 6.9193
     - +0.034
     - 276
     - 0 of 10
     - 0.77
     - 4.6
     - 209
   * - ``.option reltol=1e-4 trtol=1 .tran 1n 58u 0 50n``
     - 144.5 to 144.7
     - 6.9190
     - +0.030
     - 276
     - 0 of 10
     - 0.76
     - 3.9
     - 216
   * - ``.option reltol=5e-5 trtol=1 .tran 1n 58u 0 50n``
     - 144.6 to 144.7
     - 6.9169
     - -0.000
     - 276
     - 0 of 10
     - 0.68
     - 3.7
     - 342

**Gated bench at typical, schematic, code 12 (8 runs, 21 minutes of wall time)**

.. list-table::
   :header-rows: 1

   * - Settings
     - Cycle, free run (ns)
     - Settled (MHz)
     - Against reference (%)
     - Gated edges
     - Gates unlike reference
     - Gated count error
     - Newton a point
     - CPU (s)
   * - ``.tran 0.2n 58u``
     - 124.8 to 125.0
     - 8.0040
     - +0.000
     - 320
     - 0 of 10
     - 0.16
     - 2.8
     - 544
   * - ``.tran 0.5n 58u``
     - 124.7 to 125.0
     - 8.0026
     - -0.017
     - 320
     - 0 of 10
     - 0.10
     - 3.1
     - 270
   * - ``.tran 1n 58u``
     - 124.6 to 125.9
     - 7.9932
     - -0.135
     - 320
     - 0 of 10
     - 0.27
     - 3.8
     - 134
   * - ``.tran 10n 58u``
     - 109.0 to 150.5
     - 7.9821
     - -0.274
     - 321
     - 3 of 10
     - 1.72
     - 15.3
     - 157
   * - ``.option reltol=1e-4 .tran 1n 58u 0 50n``
     - 125.0 to 125.9
     - 7.9702
     - -0.423
     - 319
     - 1 of 10
     - 0.19
     - 4.9
     - 129
   * - ``.option reltol=1e-4 method=gear .tran 1n 58u 0 50n``
     - 125.5 to 125.6
     - 7.9644
     - -0.495
     - 319
     - 1 of 10
     - 0.42
     - 4.6
     - 204
   * - ``.option reltol=1e-4 trtol=1 .tran 1n 58u 0 50n``
     - 125.0 to 125.1
     - 7.9964
     - -0.095
     - 320
     - 0 of 10
     - 0.14
     - 3.8
     - 314
   * - ``.option reltol=5e-5 trtol=1 .tran 1n 58u 0 50n``
     - 125.0 to 125.0
     - 7.9997
     - -0.053
     - 320
     - 0 of 10
     - 0.01
     - 3.7
     - 396

``reltol=1e-4 trtol=1`` with the 50 ns cap meets both tests at slow_cold (+0.030 percent, no gate
unlike the reference) and at typical (-0.095 percent, no gate unlike the reference), at about
half the CPU time of the 0.2 ns run. Three other settings are worth a note. A fixed 0.5 ns limit
is as accurate, but it holds the step down through the main testbench's 160 us of holds a
period as well. ``reltol=1e-4`` alone reads 0.14 and 0.42 percent slow. Gear integration meets
the test at slow_cold and reads 0.5 percent slow at typical, so a setting judged at one corner
only would have been wrong. ``reltol=5e-5 trtol=1`` is closer still, at 26 to 58 percent more CPU,
which we did not spend because the main testbench is already the longest run in CI.

On the chosen settings the gated count error is 0.76 counts at slow_cold against 0.68 in the
0.2 ns run, and 0.14 at typical against 0.16, so the row's figure moves by less than a tenth of a
count with the settings.

Main testbench
--------------

The main testbench holds the ring for 160 us of every 200 us tone period. On the chosen settings
one channel order takes about 10 minutes of CPU at typical (217 us of simulated time), and the
three runs of a corner finish side by side in 10 to 12 minutes. ``make typ ITD=20u F=5k`` reads
320 and -320 against 319.85 counts expected from the settled 7.996 MHz of the gate-open reference
in the same run (2026-12-21). The 0.2 ns gated run above puts the converged code-12 frequency at
typical at 8.004 MHz, so the count is within one count of 2 x 20 us times the converged frequency
(320.2) as well.
