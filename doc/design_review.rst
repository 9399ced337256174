Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan. Each finding below came with a failing case. The table gives the fix that the first cut
carries and the testbench or run that covers it. "Schematic" figures are ngspice runs of the
hand-written cells with estimated wire loads. Nothing is drawn or extracted yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 28 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - Trim window inverted: a slow corner could only trim to 7.70 MHz.
     - high
     - The ring current is (48 + code) units, typical at code 12, so codes reach 0.80 to 1.32 of
       the code-12 current. ``sizing/size.py`` checks the code-12 frequency of each process
       corner at 1.8 V and 27 C against 6.08 to 10.0 MHz with a step to spare.
     - frequency row (trim testbench), ``make tables``
     - Met on the schematic at all three corners: 7.94, 8.06 and 7.95 MHz at codes 11, 16 and 8 (typical, slow_cold, fast_hot, signoff run of 2026-12-20).
   * - DR2
     - Frequency drifts past 20 percent across supply and temperature at a fixed current.
     - high
     - Three quarters of the ring reference is (vdd - Vgs) / R from a res_high_po_0p35 and an
       NMOS diode at the starving size, ahead of the trim array.
     - drift row (drift testbench)
     - The first cut missed at typical (21.8 percent at 1.98 V and 85 C). With the share, met at all three corners
       (worst 15.4 percent, fast_hot at 1.98 V and 85 C, signoff run of 2026-12-20).
   * - DR3
     - d_cosim would count each slow clk edge twice through an unknown state.
     - high
     - Every bridge into the counter switches at vdd/2 with equal 100 ps rise and fall delays.
     - main_typical row, ``make typ ITD=20u F=5k``
     - main_typical met on the schematic: 0.08 counts, 314 and -314 counts (``make typ`` run).
       ``make typ`` should print 320 and prints 314, because the ring settles at 7.85 MHz at code
       12 under the main testbench's step limit. Listed as pending.
   * - DR4
     - Direction and level flops race their own data, and the first clk edge can beat the
       direction.
     - high
     - One kit delay gate gives ``window_d``, a second delays the ring's gate after it. Both
       delay rising and falling edges within 60 ps of each other.
     - main rows. The flow's timing and the gate-level run with delays come with the flow.
     - Schematic runs only. Flow timing is not built.
   * - DR5
     - First window after reset has the wrong sign when reset is released with both lines high.
     - high
     - The common level is a set/reset latch that follows the comparators whenever they agree,
       and follows ``cmp_a`` during reset.
     - review_cases row, case "A first from high after reset"
     - Passes in Icarus.
   * - DR6
     - An unstarved buffer burns tens of microamps while the ring holds.
     - high
     - The buffer's first stage is a Schmitt trigger starved from vbn and vbp.
     - resume testbench, ``hold_ua`` at each of the ten held phases
     - Buffer supply at most 0.086 uA in hold, worst of the ten phases, fast_hot (signoff run of 2026-12-20), against 1 uA in the plan's budget.
   * - DR7
     - A held node leaks back across the buffer threshold at fast and hot.
     - high
     - Held-node leakage 21 pA at most (ring_hold block testbench, fast_hot), a weak keeper on
       stages 1 to 6 and a keeper at the buffer input.
     - main_corners at fast_hot, and the main testbench once at fast_hot with 80 us holds at
       phases just past both tap crossings
     - main_corners met at fast_hot with its 80 us holds: 1.73 counts (``signoff sim`` of the
       main testbench, schematic), with the held phases wherever the tones leave them. The 5 ms
       hold at fast_hot made no clk edge (ring_hold block testbench). The main run with its holds
       steered just past both tap crossings was not made.
   * - DR8
     - The ring can start from the point where every stage sits at its trip voltage.
     - high
     - With ``en`` low the first stage is pulled low. Every testbench raises ``en`` with a real
       edge after t = 0, and the main testbench counts one period after a strobe that clears
       the start-up window.
     - every testbench
     - Carried in every testbench.
   * - DR9
     - CI over 30 minutes.
     - high
     - Searches run in one ngspice session for codes 0 and 31 and one for the predicted code and
       its neighbour. The main testbench is the long pole.
     - CI wall time
     - A whole ``signoff run`` took 17.7 minutes on 8 cores (2026-12-20), the main testbench
       being three parallel runs of about 8 to 12 minutes each corner.
   * - DR10
     - Standby misses its main currents (iref, an ideal source, the counter's leakage).
     - medium
     - The testbench switches iref off with en, and the bias pulls its nodes to their off rails.
     - standby row (stretch)
     - Met on the schematic: 146 nA at fast_hot and 85 C (signoff run of 2026-12-20). The counter is not in the testbench as transistors yet, so its leakage is missing from the figure.
   * - DR11
     - Range statement wrong: at 5 kHz a window cannot exceed 100 us.
     - low
     - The range is half a period of the tone. Overflow applies between strobes past 2047
       counts.
     - review_cases row, saturation cases
     - Passes in Icarus.

Cases of the second review
--------------------------

A second review of the plan read the plan and the specification without simulation and found
four more cases. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - No.
     - Failing case
     - What the first cut does
     - Covered by, and status
   * - R1
     - A hold much longer than 80 us (1 kHz tones, silence) lets leakage move a held node across
       a threshold, so the phase is lost or the ring stalls.
     - A starved keeper (about 150 nA) on stages 1 to 6 and at the buffer input, powered only
       while the gate is low.
     - ring_hold block testbench, 5 ms at fast_hot: no clk edge, phase kept to 1.3 to 1.4
       stages. The keepers cost ring time at every hold (gated_count, below).
   * - R2
     - Both comparators switch together, so no window stores the new common level and the next
       window counts with the wrong sign.
     - The level is a set/reset latch that needs no window: set with both lines high, cleared
       with both low.
     - review_cases row, coincident rise and fall followed by a window of each sign: passes.
   * - R3
     - A strobe can copy the accumulator while a clk edge is changing it, and a drifting held
       tap can make a clk edge mid-hold.
     - A strobe waits for ``idle``, which rises four delay gates after the gate falls. The clk
       edge can still be in flight through the starved buffer then, 23 to 34 ns after the tap
       crossing, so a strobe within about 40 ns of a window's end can still race it. A held tap
       is kept by the keepers, not by the logic.
     - review_cases row: a strobe inside a window passes. Stray clk edges while idle are counted
       (a listed miss). Still open.
   * - R4
     - A window that stays open after a tone dies away holds off every strobe.
     - A saturated accumulator raises ``halt``, which closes the ring's gate and lets a waiting
       strobe through, with overflow set.
     - review_cases row, "strobe in a stuck window": passes.
