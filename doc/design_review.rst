Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan. Each finding below came with a failing case. The table gives the fix that the first cut
carries and the testbench or run that covers it. "Schematic" figures are ngspice runs of the
hand-written cells; "drawn" figures simulate the ring, buffer and hold timer from their
extracted layouts. Figures dated 2026-12-21 come from testbenches on the transient settings of
``doc/convergence.rst``.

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
     - Met on the schematic at all three corners: 8.00, 7.97 and 8.02 MHz at codes 12, 16 and 9
       (typical, slow_cold, fast_hot, ``signoff sim`` of the trim testbench, 2026-12-21).
   * - DR2
     - Frequency drifts past 20 percent across supply and temperature at a fixed current.
     - high
     - Three quarters of the ring reference is (vdd - Vgs) / R from a res_high_po_0p35 and an
       NMOS diode at the starving size, ahead of the trim array.
     - drift row (drift testbench)
     - The first cut missed at typical (21.8 percent at 1.98 V and 85 C). With the share, met at
       all three corners (worst 15.4 percent, fast_hot at 1.98 V and 85 C, ``signoff sim`` of the
       drift testbench, 2026-12-21).
   * - DR3
     - d_cosim would count each slow clk edge twice through an unknown state.
     - high
     - Every bridge into the counter switches at vdd/2 with equal 100 ps rise and fall delays.
     - main_typical row, ``make typ ITD=20u F=5k``
     - Met on the schematic: ``make typ ITD=20u F=5k`` prints 320 (320 and -320 against 319.85
       from the settled 7.996 MHz, 0.15 counts, 2026-12-21). The first cut printed 314 because
       its main testbench integrated the ring on a 5 ns step limit (DR12).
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
     - review_cases row, case "A first from high after reset"; logic_bench row, reset released
       in each quarter of the tone period in both channel orders
     - Passes in Icarus. The flops-only counter loads no level: the direction comes from the
       comparator lines' own edges (DR22). The logic testbench around the model reads +-320 or
       +-321 against +-320.2 after each of the eight releases.
   * - DR6
     - An unstarved buffer burns tens of microamps while the ring holds.
     - high
     - The buffer's first stage is a Schmitt trigger starved from vbn and vbp.
     - resume testbench, ``hold_ua`` at each of the ten held phases
     - Buffer supply at most 0.086 uA in hold, worst of the ten phases, fast_hot (``signoff sim``
       of the resume testbench, 2026-12-21), against 1 uA in the plan's budget.
   * - DR7
     - A held node leaks back across the buffer threshold at fast and hot.
     - high
     - Held-node leakage 21 pA at most (ring_hold block testbench, fast_hot), a weak keeper on
       stages 1 to 6 and a keeper at the buffer input.
     - main_corners at fast_hot, and the main testbench once at fast_hot with 80 us holds at
       phases just past both tap crossings (``benches/main_hold.py``)
     - Met on the schematic. ``python3 benches/main_hold.py`` (2026-12-21, fast_hot) shortened the
       ITD to 19.9058 us and 19.9743 us, so the counted period's first window closed 2.0 ns after
       the tap crossed mid-supply rising, and 2.0 ns after it crossed falling. In both runs the
       buffer's keeper took the tap back to the side its Schmitt trigger still held (0.62 V
       100 ns after the close and 0.00 V after the 80 us hold, and 1.67 V then 1.98 V), no clk
       edge came during the hold, and the counts were 286 and -286 (count error 0.31) and 287
       and -287 (0.29).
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
     - ``.ci/run`` on a clean clone took 18.1 minutes on 8 cores on the converged transient
       settings (2026-12-21), the main testbench being three parallel runs of 10 to 12 minutes a
       corner. CI prints its CPU time in core-minutes at the end.
   * - DR10
     - Standby misses its main currents (iref, an ideal source, the counter's leakage).
     - medium
     - The testbench switches iref off with en, and the bias pulls its nodes to their off rails.
     - standby row (stretch)
     - The standby bench runs the front end's deck and then the routed counter alone, as kit-cell
       transistors with its inputs at their standby levels, at each corner at 85 C, and adds the
       two currents. Met on the schematic (stretch): 192.9 nA at fast_hot, 151.8 nA of it the
       front end and 41.1 nA the counter (CI run of 355b9fc).
   * - DR11
     - Range statement wrong: at 5 kHz a window cannot exceed 100 us.
     - low
     - The range is half a period of the tone. Overflow applies between strobes past 2047
       counts.
     - review_cases row, saturation cases; logic_bench row, saturation at both ends with 1 kHz
       tones and 300 us
     - Passes in Icarus. Around the model, the count reads 2047 and -2048 with overflow, halt
       stops the ring, and the next periods read +-320 in both orders.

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
     - The level was a set/reset latch that needed no window. The flops-only counter takes the
       direction from one flop on each edge of each line, each sampling the other line, so no
       stored level is needed (DR22).
     - review_cases row, coincident rise and fall followed by a window of each sign: passes.
   * - R3
     - A strobe can copy the accumulator while a clk edge is changing it, and a drifting held
       tap can make a clk edge mid-hold.
     - A strobe waits for ``idle``, which rises four delay gates after the gate falls. The clk
       edge can still be in flight through the starved buffer then, 23 to 34 ns after the tap
       crossing, so a strobe within about 40 ns of a window's end can still race it. A held tap
       is kept by the keepers, not by the logic.
     - review_cases row: a strobe inside a window passes, and so does "stray edges while idle",
       because the accumulator ignores clk while idle. The strobe's race with an edge in flight
       is covered by idle_order: idle rises only after the last clk edge of every window, at
       every corner. Fixed.
   * - R4
     - A window that stays open after a tone dies away holds off every strobe.
     - A saturated accumulator raises ``halt``, which closes the ring's gate and lets a waiting
       strobe through, with overflow set.
     - review_cases row, "strobe in a stuck window": passes.

Findings of the review of the first cut
---------------------------------------

The first cut was read again as a design review reads it: netlists, testbenches, the pending
list and the waveforms of a whole sign-off run, with reruns of the decks at other transient
settings. Each finding came with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 28 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR12
     - The ring testbenches integrate too coarsely. The gated deck at slow_cold missed its row by
       9 counts on a 10 ns limit, and the main deck's 5 ns limit put code 12 at 7.85 MHz.
     - critical
     - One set of transient settings for every deck that holds the ring, ``klu reltol=1e-4
       trtol=1`` with a 50 ns step cap, chosen from a convergence run on the drawn ring and
       bias. The step grows through the holds, so the main testbench's cost is that of the
       ring's running time. The ring's MOS capacitors went to W=0.835 to put code 12 on
       8.00 MHz with the drawn bias.
     - ``doc/convergence.rst``; gated_count and the main rows at every corner
     - Fixed, extracted. At slow_cold the chosen settings read the settled frequency 0.018
       percent from the 0.2 ns run with every gate alike; at typical 0.120 percent slow, with
       four gates trading an edge with a neighbour and the same total. In the CI run of 61424af
       the gated count reads 0.20, 0.45 and 0.45 counts and the main count error 0.22, 0.52 and
       0.45 counts at typical, slow_cold and fast_hot.
   * - DR13
     - The main testbench miscounts for a negative ITD, because its strobes are placed from the
       ITD's sign and size.
     - high
     - ``main_run.placement`` puts the strobes from the tone period: the start-up window ends at
       5 us, and each strobe waits at most 10 us after a rising window closes, never past the
       middle of the gap. ``make typ`` prints the count whatever the row's verdict.
     - pytest of the placement (both signs and orders, 1 to 120 us at 1, 2 and 5 kHz);
       ``make typ`` at both signs
     - Fixed. ``make typ ITD=-30u F=5k`` printed -480 (B leading +480, 480.33 expected from the
       settled 8.0055 MHz, count error 0.33, the drawn ring, buffer, timer and bias with the
       comparators as schematics, 2026-12-21), and the CI run of 61424af gave 320 and -320 at
       20 us.
   * - DR14
     - ``idle`` rises a few ns after the gate falls, while the buffer's last clk edge comes 23 to
       34 ns after the tap crossing, so a strobe near a window's end can copy a changing count.
     - high
     - ``idle`` waits for the hold timer ``itd_idle``, a capacitor charged from the vbp mirror,
       whose delay follows the keeper currents over the corners, and the counter ignores clk
       while idle. The idle testbench found clk edges up to 206 ns after the gate's fall
       (typical), from the keepers rounding a held tap across the buffer's threshold.
     - idle testbench (ten closing phases, row idle_order at slow_cold); review_cases
     - Fixed. In the CI run of 61424af (slow_cold, drawn ring, buffer, timer and bias) idle
       rose 848 ns after the last clk edge, with no clk edge while idle. ``make corners`` records the other corners and the crossings
       (``doc/corners.rst``, schematic). The counter's ten cases pass.
   * - DR15
     - Enable dropped inside a window leaves a ring node between the rails and its keeper's
       sense inverter conducting.
     - high
     - The keepers run on hold (en and not gate) from the ring's own logic, and every ring node
       has a standby pull, so with en low the nodes sit on alternating rails from n1 low. All
       seven stages are one subcircuit with the same devices.
     - standby testbench, which now drops en inside an open window and prints every node's
       distance from its rail
     - Fixed: 152 nA at fast_hot with every node within 0.01 mV of its rail in the CI run of
       61424af (drawn ring and bias), where the first cut's ring drew 7.2 uA with nodes up to 614 mV
       from a rail (``signoff sim signoff/itd.toml standby --corner fast_hot``, schematic).
   * - DR16
     - The trim units match worse than the cell says, and groups written with ``m`` share one
       mismatch draw.
     - medium
     - Standard-Vt mirror units of W=0.42 L=10 (about 3.4 percent each), drawn one by one in a
       common-centroid array with a ring of dummies. Every trim unit is its own ``itd_bias_unit``
       instance, and the reference and always-on groups, which only set the gain, are written
       with ``m``. Each group has one switch and one cascode beside the array. A first version
       with a switch and a cascode in every unit made every deck four times slower.
     - ``make mc`` (30 fixed-seed samples of the trim law); LVS of the drawn bias
     - Fixed. Every step of every sample lies between 0.641 and 1.646 LSB and the carry step's
       sigma is 0.209 LSB (``make mc``, ``doc/trim_mismatch.rst``, schematic), and the drawn bias
       matches its schematic in LVS. The system testbenches simulate the drawn bias with each
       group's parallel units merged into one device with the kit's ``mult``, which gives the
       group's sum its spread but one draw for all its units, so the steps are judged by
       ``make mc`` alone.
   * - DR17
     - The iref pin leaves about 0.3 V of compliance at slow_cold.
     - medium
     - A wide-swing input: the reference takes its gate from the top of its cascode, whose gate
       comes from a separate long diode, and an lvt NMOS switch passes the pin.
     - bias testbench at the three corners (``bias_dc``, printing ``iref_v``)
     - Fixed on the schematic: the pin sits at 0.609, 0.668 and 0.545 V at typical, slow_cold
       and fast_hot (was 1.159, 1.284 and 1.020 V), ``signoff sim benches/mc.toml bias_dc``.
   * - DR18
     - The counter cannot be timed by the flow: a latch, and a self-timed strobe pulse that
       clears the count asynchronously.
     - high
     - Flops only, each on one declared clock, reset only from rst_n. The protocol is DR22's.
     - the flow's setup and hold slack; logic bench; review_cases
     - Fixed. Yosys finds no latch or loop (51 flops), and the routed counter meets
       setup_slack, hold_slack and route_violations (``flow`` bench, figures in the README).
       The logic bench around the model is not built yet.

Findings of the review of the drawn core
----------------------------------------

The landed design with its ring, bias, buffer and hold timer drawn was read again: cells,
testbenches, post scripts, configurations, layouts and the pending list, with a clean-clone CI
run and ``make typ`` tried on a fresh clone. Figures marked CI come from the CI run named in the
README.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 28 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR19
     - The resumption testbench visits one or two of the ring's 14 held states, because every
       run between holds lasts the same 263.5 ns. All ten openings at fast_hot read 10.122 ns.
     - high
     - A command bench (``benches/resume.py``) closes 14 holds from the tap crossings of a
       first run, the j-th (j + 0.5) stage delays after a crossing, reruns a hold that missed
       its state, and fails unless 14 distinct states were held. It prints for each opening
       the node that crosses first and its direction, and the hold current of each state.
     - gate_resumption row at the three corners; pytest of the planner and the state check
     - Fixed, extracted: 11.70, 13.25 and 10.85 ns at typical, slow_cold and fast_hot, with 14
       distinct states held at each (``signoff sim`` runs of 2026-12-21). Hold current at most
       1.3 nA at typical and slow_cold and 81 nA at fast_hot. Fast_hot needed all three
       placement runs.
   * - DR20
     - The gated row passes by the luck of the ring's start phase: each hold costs ring time,
       and all nine holds close at the same phase. Gates are 4.001 us, not 4.000.
     - high
     - Gates of exactly 4.000 us at mid-supply at the ring's gate pin. The post script reads
       the ring's fractional phase at the first opening and the last close, and prints the
       phase-continuous count, the loss per hold and, as the row's figure, the count error at
       the worst start phase.
     - gated_count row at the three corners; ``benches/blocks/ring_loss.py``
     - Row met, extracted: 0.80, 1.45 and 0.55 counts at typical, slow_cold and fast_hot
       (``signoff sim`` runs of 2026-12-21). The loss per hold is 2.43, 10.77 and -5.45 ns (a
       gain), so the plan's 5 ns budget is missed at slow_cold. Its cause and three recorded
       attempts are in ``doc/failures.rst``, and it stands in ``signoff/pending``. A sweep of 40
       close phases reads a mean loss of 5.62 ns at slow_cold, from -9.61 to +13.98 ns, so the
       row's single phase a corner is one point of a sawtooth.
   * - DR21
     - Frequency reads are sized for 8 MHz, so an in-spec ring that drifts 15 to 20 percent
       fails its testbench.
     - medium
     - Every read sized from 6.2 MHz: trim and drift read 8 periods from 2.0 us in 3.47 us
       runs, the gated free run 22 periods between 2 and 6 us, the ring's own testbench 16
       periods ending by 5.3 us.
     - pytest of each read at 6.2 MHz, and a run that stops too early fails
     - Fixed.
   * - DR22
     - The counter's flops-only form cannot clear after saturation, because no clk edge comes
       while idle or halted; the separations that the asynchronous crossings rely on are not
       measured.
     - high
     - The clear takes effect at the next counted clk edge (a toggle from the strobe or idle
       side, stable while clk runs because transfers happen only while idle), halt falls as
       soon as a transfer is pending, and the direction comes from flops on the comparator
       lines. The SDC declares five asynchronous clock groups. The idle testbench measures
       window_d rising to the first rising clk edge and the last clk edge to idle, over 14
       windows, at every corner.
     - review_cases (after the stuck-window strobe, a 20 us window of each sign reads +160 and
       -160); rows direction_setup and idle_order at the three corners; the flow's slack
     - Fixed. review_cases passes its 15 cases, the DR22 case included. On the 14 windows of
       the idle testbench, window_d rising to the first rising clk edge took at least 43.5 ns at
       typical and 50.1 ns at fast_hot, against a 10 ns row, and idle rose at least 1017.9 and
       1118 ns after the last clk edge (``signoff sim`` runs of 2026-12-21, ring, buffer, timer
       and bias extracted, comparators schematic). The figures of every corner are in the CI
       run named in the README. Around the model, the logic testbench strobes inside a
       saturated window of each sign: the saturated count is copied at once, halt falls, and
       the rest of the window and the next period read 504 against 504.6 expected.
   * - DR23
     - ``make typ`` fails on a fresh clone for want of the merged bias extraction.
     - high
     - ``typ`` depends on the drawn blocks and the merged extraction.
     - ``.ci/run`` checks that ``make -n typ`` on a clean tree runs every drawing script and the
       extraction before the main testbench
     - Fixed. The two long ``make typ`` runs below started from trees without ``build/``.
   * - DR24
     - signoff marks gated_count and gate_resumption "met on the schematic" because the kit
       cells in those decks come from their SPICE.
     - medium
     - The kit cells that drive the ring's gate or load clk are taken from the kit's layout,
       extracted (``parasitics = "c"``), in every deck and in the cell lists of the resume, trim,
       drift and model command benches, which no longer include the kit's SPICE for them. The
       README copies signoff's status words. clk was first loaded by a ``dfrtp_1``; since the
       routed counter shows that its clk pin drives one ``clkbuf_2`` (the clock-tree root), that
       cell loads clk in the gated, resumption, trim, drift, idle and model decks. The gated
       testbench at slow_cold read 1.4513 counts against 1.4504 with the flop, for 11 percent
       less CPU time (``signoff sim`` runs side by side, 2026-12-21).
     - signoff's table for gated_count, gate_resumption, frequency and drift
     - Fixed. The resume and trim testbenches at typical and the gated testbench at slow_cold
       read "met" in ``signoff sim`` runs of 2026-12-21; the README copies the CI run's table.
   * - DR25
     - CI's CPU grows past what a 2-core machine can take once the model, the flow and the
       longer testbenches are added.
     - medium
     - Drift reads 8 periods in shorter runs (776 against 1071 CPU-s at typical, same drift
       figures within 0.02 percent), the main deck's step cap is 1 us through the holds, and
       the idle testbench's windows last 0.4 us. CI prints each bench's simulation time.
     - CI's CPU total against the base measured on the same machine
     - Met for the review repairs. The base CI run of 5e75ea2 took 236.5 core-minutes and 33.2
       minutes of wall time. With the resumption holds, the standby counter and the flow, the
       CI run of 49c855a took 264.7 core-minutes (12 percent over the base), so the clk load
       became the routed counter's clock-tree root in place of a flop (11 percent less CPU in
       the gated testbench) and the trim search stops at a code within 0.5 percent of 8.00 MHz
       (36 drift sessions against 44, same codes and drift figures). The CI run of 4ab1d2c took
       207.6 core-minutes and 32.2 minutes. Its main testbench, unchanged, read 174 minutes of
       simulation time against 214, so a good part of the drop is the machine's load, not the
       work. With the model testbench, whose transistor main run a corner read 67 minutes of
       simulation time, the CI run of a9a273c took 279.4 core-minutes and 47.4 minutes, with a
       ``make corners`` run on two cores beside it for 33 minutes: 5.6 percent over the 264.7 of
       49c855a, the base of that work.
   * - DR26
     - ``sizing/tables.py`` falls back to a fixed machine path when PDK_ROOT is unset.
     - low
     - It fails before simulating, with a message naming PDK_ROOT.
     - pytest with PDK_ROOT unset and with a root that has no kit
     - Fixed.
   * - DR27
     - ``make typ`` stops at the main testbench's 45-minute limit in the upper half of its range.
     - high
     - ``make typ`` runs only the A-leading order that it prints, prints an estimate of its
       run time first, and the main testbench's limit is 360 minutes, over the 234 minutes
       estimated for 120 us at 1 kHz on a machine 1.5 times slower than ours with every core
       busy.
     - ``make typ`` at 120 us and 1 kHz, and at -90 us and 5 kHz
     - Fixed, typical, drawn blocks extracted, every core of the machine busy: -90 us at 5 kHz
       printed -1441 (1441.0 expected) in 122 minutes, and 120 us at 1 kHz printed 1922
       (1921.3 expected) in 163 minutes (``make typ`` of 2026-12-21, README).
   * - (none)
     - A reading begun soon after en reads high: the ring runs fast while the bias settles.
     - low
     - Datasheet: first strobe at least 2 us after en. README and SDC bound clk for a settled
       bias only.
     - documents
     - Documented.

Model and logic testbench
-------------------------

The model, the logic testbench around it and the last two planted faults came after the review
repairs. Their rows, with the CI run of a9a273c on a clean clone (2026-12-21):

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Row
     - What it checks
     - Status
   * - model_agreement
     - The model's count against the transistor main deck's, channel A leading, at each corner,
       with parameters measured on the blocks at that corner.
     - Met on the schematic: 320 and 320 at typical, 256 and 257 at slow_cold (0.39 percent),
       302 and 303 at fast_hot (0.33 percent).
   * - rms_error (stretch)
     - 200 noisy events through the model, noise estimated from ``.noise``.
     - 0.026 to 0.027 us over the three corners, mostly the quantization of one count.
   * - logic_bench
     - 34 cases around the model with its typical parameters, among them the DR5, DR11 and DR22
       sequences.
     - Met: 0 failures.
   * - comp_hysteresis (project row)
     - The comparator's hysteresis, a parameter of the model, against the plan's 10 to 20 mV.
     - Met on the schematic: 11.6 to 14.8 mV.
   * - planted faults
     - The comparator's load widths swapped (its hysteresis collapses to 0.1 mV) and the
       counter's saturation test against the wrong end (four logic cases fail).
     - Both caught, with the bias and buffer faults of the block configurations.
