gadwall-itd: gated-ring time-difference front end
=================================================

gadwall-itd turns the arrival-time difference of two microphone channels into a signed count of
125 ns steps. It is built for an always-on acoustic sensor node in SKY130, where the two channels
carry the same tone with a delay between them. Each channel drives a hysteretic comparator. While
the two comparator outputs differ, a current-starved ring oscillator trimmed to 8.00 MHz runs, and
a 12-bit up/down counter counts its cycles, up when channel A switched first and down when
channel B did. Between windows the ring's gate holds the charge of every stage, so the ring
resumes from the phase where it stopped and the quantization error of one window carries into the
next instead of adding up. The ring draws dynamic current only while the channels disagree.

With 5 kHz tones 20 us apart the outputs differ for 20 us twice a period, so one period reads
2 x 20 us x 8 MHz = 320 counts, and -320 with the channels swapped. A strobe copies the count to
the output and clears the accumulator.

Operation
---------

The front end contains four analog blocks and a counter:

* two comparators (``itd_comp``), each a low-threshold NMOS pair with a PMOS-mirror load,
  cross-coupled loads for about 14 mV of hysteresis and a push-pull output, referred to the 0.9 V
  reference;
* the bias (``itd_bias``), a cascode mirror fed by the 1 uA reference current, which gives each
  comparator its tail current and the ring (48 + code) units of current, where code is the 5-bit
  trim on pins;
* the ring (``itd_ring``), seven current-starved stages whose gate switches open both halves of
  every stage while the window is closed, so each stage output keeps its charge;
* the buffer (``itd_buf``), a starved Schmitt trigger and a squaring chain that turn the ring's
  slow tap into clk for sky130_fd_sc_hd logic, and the hold timer (``itd_idle``), which raises
  idle once the gate has been low for about 1 us;
* the counter (``rtl/itd_counter.sv``), synthesised and routed with the kit's stock OpenROAD flow.

Kit cells join them: an XOR of the comparator lines, two delay gates that give ``window_d`` and,
later, the ring's gate, and an AND that lets the counter's ``halt`` stop the ring while the
accumulator is saturated. The counter takes the direction from the edges of the comparator lines
themselves, which come at least 33 ns before the first counted clk edge (see Counter timing).

A window of a periodic tone cannot last longer than half its period, so the range is half a
period of the tone: at 5 kHz an ITD of 110 us reads as -90 us. The counter holds 2047 counts
between strobes, which one 5 kHz period (at most 1600 counts) never reaches. At 1 kHz with one
strobe a period it saturates above 128 us, raises ``overflow`` with the copied count and stops the
ring with ``halt`` until the next strobe.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - in_a, in_b
     - input
     - channel signals, 1 Vpp about 0.9 V, from 10 kOhm sources
   * - vref
     - input
     - 0.9 V reference, the comparators' common mode, low impedance and shared by both
   * - iref
     - input
     - 1.0 uA reference current into the pin, which sits at 0.61 V (typical), 0.67 V
       (slow_cold) and 0.55 V (fast_hot) in the bias testbench (schematic, ``make corners`` on
       a clean clone of 4ab1d2c)
   * - en
     - input
     - enable, active high; low stops every static current
   * - trim0 to trim4
     - input
     - ring current trim, binary weighted and static; code 12 is the typical setting
   * - rst_n
     - input
     - counter reset, active low, asynchronous
   * - strobe
     - input
     - copies the accumulator to count and clears it, at once while idle, or at idle's next rise
       inside a window
   * - count[11:0]
     - output
     - signed count of ring cycles between the last two strobes, two's complement
   * - overflow
     - output
     - the copied count saturated at +2047 or -2048
   * - halt
     - output
     - the accumulator is saturated and the ring is stopped
   * - cmp_a, cmp_b, window_d, idle, clk
     - output
     - comparator lines, the delayed window, the hold timer's idle flag and the shaped ring clock,
       for test
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Reference current
     - 1.0 uA
   * - Input signal
     - sine tones of 1 to 5 kHz, 1 Vpp about 0.9 V, source impedance 10 kOhm
   * - ITD range
     - up to half a tone period of either sign
   * - Strobe
     - at most one per window, kept at least 10 ns clear of idle's rise; pulse width at least 10 ns;
       the strobe that starts a reading comes at least 2 us after en rises, because the bias
       settles for about 1.5 us after en (1.25 to 1.48 us, Design failures, Bias reference and
       start-up) and the ring runs fast meanwhile

Performance
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 14 22 14 20

   * - Row
     - Limit
     - Figure
     - Worst corner
     - Source
   * - Main function, count error over one period, typical
     - at most 2 counts
     - 0.22 counts (320 and -320 against 320.22)
     - typical
     - transistors, met on the schematic
   * - Main function, every corner
     - at most 2 counts
     - 0.55 counts
     - fast_hot
     - transistors, met on the schematic
   * - Supply current with the 5 kHz tones, iref included
     - at most 40 uA
     - 12.5 uA
     - typical
     - transistors, met on the schematic
   * - Gated count, ten 4.000 us gates, worst start phase
     - at most 1.5 counts
     - 1.45 counts (1.62 at the worst fraction of the expected count, from the measured loss,
       not yet a figure of the testbench, pending)
     - slow_cold
     - extracted
   * - Gate resumption, 14 held states
     - at most 20 ns
     - 13.26 ns
     - slow_cold
     - extracted
   * - Frequency at the best code, 1.8 V and 27 C
     - 7.84 to 8.16 MHz
     - 7.967 to 8.010 MHz
     - slow_cold
     - extracted
   * - Drift from the trimmed value across supply and temperature
     - at most 20 %
     - 13.9 %
     - fast_hot, 1.98 V, 85 C
     - extracted
   * - Skew sigma at 1 kHz, untrimmed, 30 mismatch samples
     - at most 1.0 us
     - 0.49 us
     - typical
     - schematic, mismatch
   * - Model against the transistor count on the main function
     - at most 2 %
     - not measured, because the main testbench does not print it yet (pending); the model
       testbench's own A-leading run reads 0.00, 0.39 and 0.33 % (typical, slow_cold, fast_hot)
     - slow_cold
     - model and transistors, schematic
   * - Logic bench around the model
     - 0 failures
     - 0 of 34 cases
     - typical
     - model
   * - Outputs unknown after reset
     - 0
     - 0
     - typical
     - RTL in Icarus
   * - Setup slack of the routed counter, slow corner, 5 % derate
     - at least 0 ns
     - 13.884 ns
     - slow Liberty corner
     - routed netlist
   * - Hold slack of the routed counter, fast corner, 5 % derate
     - at least 0 ns
     - 0.293 ns
     - fast Liberty corner
     - routed netlist
   * - Routing and antenna violations
     - 0
     - 0
     -
     - routed layout
   * - Supply current with en low at 85 C (stretch)
     - at most 200 nA
     - 192.9 nA (front end 151.8, routed counter 41.1)
     - fast_hot
     - transistors, met on the schematic
   * - RMS delay error over 200 noisy events (stretch)
     - at most 0.3 us
     - 0.027 us
     - slow_cold
     - model, noise estimated from ``.noise``
   * - idle after the last clk edge, 14 windows (project row)
     - at least 100 ns
     - 856.9 ns
     - slow_cold
     - transistors, met on the schematic
   * - window_d rising to the first rising clk edge, 14 windows (project row)
     - at least 10 ns
     - 33.0 ns
     - slow_cold
     - transistors, met on the schematic
   * - Comparator hysteresis (project row)
     - 10 to 20 mV
     - 11.6 to 14.8 mV
     - fast_hot
     - schematic
   * - Counter review cases (project row)
     - 0 failures
     - 0 of 15
     - typical
     - RTL in Icarus

The figures come from ``signoff run`` of ``signoff/itd.toml`` in the CI run of cb42197 on a clean
clone (2026-12-22), and every figure reads as in the CI run of a9a273c. The run ended SIGNOFF OPEN,
because the model row is not measured.

"Extracted" rows simulate the ring, bias, buffer and hold timer from their extracted layouts and
the kit cells that drive the ring's gate or load clk from the kit's layouts. The comparators and the
glue's kit cells are schematic, so signoff names the rows whose decks hold them "met on the
schematic". The noise of the model's noisy events is an estimate from a ``.noise`` run of the
comparator, because ngspice's devices are silent in a transient.

Supply current
--------------

The main testbench measures 12.5 uA at typical with the 5 kHz tones 20 us apart, iref
included. The parts below come from block testbenches at typical, and the bias branches and the
kit cells are what remains.

.. list-table::
   :header-rows: 1

   * - Part
     - Current
     - From
   * - iref
     - 1.0 uA
     - the bench's reference current
   * - two comparators, each 1.53 uA low and 1.02 uA high, half the time in each state
     - 2.55 uA
     - the comparators' threshold testbench (``benches/blocks/comp_dc.sp``, ``signoff sim`` at
       typical on 2026-12-21, schematic)
   * - ring and buffer at 8 MHz, 2.46 and 0.70 uA running, for 40 us of every 200 us
     - 0.63 uA
     - the ring's own configuration, code 12, extracted (CI run of a9a273c)
   * - buffer while the ring holds
     - 1.4 nA
     - the ring's own configuration
   * - bias branches (both comparator tails, vbn, vbp and the supply-following share) and kit
       cells
     - 8.3 uA
     - the difference
   * - total
     - 12.5 uA
     - main testbench

The counter runs as RTL through d_cosim in the main testbench, so its switching current is not
in these figures. About 100 fF switches at every clk edge (clock tree, flop clock pins and two
accumulator bits on average), which at 8 MHz for 40 us of every 200 us is about 0.3 uA at 1.8 V,
a hand estimate. Its leakage is in the standby row.

Counter timing
--------------

The counter has flops only, on five clocks (clk, strobe, idle, cmp_a and cmp_b), and the flow
times nothing between them. Each crossing is safe because the analog side keeps an order of
events, and two project rows measure it at every corner in the idle testbench, whose fourteen
windows close at fourteen phases of the ring (CI run of a9a273c, transistors, met on the
schematic):

.. list-table::
   :header-rows: 1

   * - Separation
     - What it protects
     - Limit
     - typical
     - slow_cold
     - fast_hot
   * - window_d rising to the first rising clk edge
     - the direction flops settle before the first counted edge
     - at least 10 ns
     - 43.6 ns
     - 33.0 ns
     - 50.1 ns
   * - last clk edge of a window to idle rising
     - a strobe never copies the accumulator while an edge is in flight
     - at least 100 ns
     - 1028.7 ns
     - 856.9 ns
     - 1117.9 ns

A strobe must also stay clear of idle's rise by at least 10 ns, which the logic bench checks on
both sides of it.

Each hold also costs the ring a little time. The gated testbench reads the loss per hold from the
clk edges around its nine holds, and the model's glue deck from three holds of the front end
(both in the CI run of a9a273c):

.. list-table::
   :header-rows: 1

   * - Corner
     - Loss per hold, gated testbench
     - Loss per hold, model's glue deck
   * - typical
     - 2.30 ns
     - 5.0 ns
   * - slow_cold
     - 10.78 ns
     - 3.0 ns
   * - fast_hot
     - -5.51 ns (a gain)
     - 4.2 ns

The loss depends on the state in which the ring is held and on how long the hold lasts. A sweep
of 40 closing phases at slow_cold spans -9.6 to +14.0 ns with a mean of 5.6 ns, so each figure
above is one point of a sawtooth. Even 14 ns a hold moves a count of one tone period by 0.2
counts, because a period has two holds.

The plan budgeted 5 ns a hold, and slow_cold misses it. The gated row, which the loss serves, is
met at every corner, and the loss per hold stays open in ``signoff/pending`` with three recorded
attempts in ``doc/failures.rst``.

Real-number model
-----------------

``model/itd_frontend_model.sv`` lets an integrator simulate the front end without its
transistors. It has the ports of the front end and instantiates the counter's RTL. The model
bench (``benches/model_run.py``) measures its parameters on the blocks at each corner, runs it in
Icarus on the main function, and compares its count with the transistor main deck's A-leading run
at the same corner.

Each comparator output switches a fixed delay after ``in - vref`` crosses
``offset +- hysteresis / 2``, the sign following its state. The window is the XOR of the two lines,
delayed to ``window_d`` and again to the ring's gate, which ``halt`` closes. The ring is a phase
that advances at the settled frequency while the gate is open and holds while it is closed. It
starts moving ``RING_RESUME_NS`` after the gate opens and stops ``RING_RESUME_NS - RING_LOSS_NS``
after it closes, so every hold costs the measured loss. clk rises a buffer delay after each whole
cycle of the phase and falls after each half. The hold timer raises idle ``TIMER_HOLD_NS`` after
the gate's last close.

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
     - Measured by
   * - comparator offset (mV)
     - -0.001
     - -0.005
     - -0.004
     - triangle of 80 mV/ms through 10 kOhm
   * - comparator hysteresis (mV)
     - 14.77
     - 14.73
     - 11.58
     - same
   * - comparator delay, rise and fall (ns)
     - 710, 709
     - 700, 701
     - 732, 728
     - 5 kHz tone, from the threshold crossing
   * - comparator line to window_d, window_d to gate (ns)
     - 0.33, 0.39
     - 0.58, 0.62
     - 0.23, 0.29
     - the front end with three windows and a halt pulse
   * - hold timer, gate low to idle (ns)
     - 1038
     - 855
     - 1124
     - same
   * - settled frequency (MHz)
     - 8.005
     - 6.412
     - 7.562
     - free run at code 12 with the drawn bias and buffer
   * - buffer delay, clk rise and fall (ns)
     - 14.6, 4.6
     - 19.2, 6.9
     - 14.0, 4.4
     - same
   * - resumption and loss per hold (ns)
     - 10.3, 5.0
     - 10.1, 3.0
     - 10.2, 4.2
     - three holds of the front-end deck
   * - input noise, RMS (uV)
     - 128
     - 111
     - 111
     - ``.noise`` of the comparator, tone frequency to its noise bandwidth
   * - model count, transistor count
     - 320, 320
     - 256, 257
     - 302, 303
     - main function, A leading
   * - agreement (%)
     - 0.00
     - 0.39
     - 0.33
     -
   * - RMS error of 200 noisy events (us)
     - 0.026
     - 0.027
     - 0.027
     -

From the model testbench in the CI run of a9a273c, with the ring, bias, buffer and hold timer
extracted and the comparators schematic. Its parameter decks took about 2 CPU-minutes a corner
and the transistor run 14 to 17.

The noisy events add Gaussian noise to both inputs, drawn with a fixed seed and held for half the
inverse of the comparator's noise bandwidth. Its size is an estimate from a ``.noise`` run of the
comparator with its 10 kOhm source, integrated from the tone frequency up, because ngspice's
devices are silent in a transient. Each event is a random ITD within +-90 us at 5 kHz, counted
over one period, and its error is the count over twice the settled frequency less the ITD. The
RMS error is mostly the quantization of one count.

Curves
------

The curves are made by ``doc/curves.py`` (``make datasheet``) from the runs it names, on the
extracted ring, bias and buffer, on 2026-12-21.

.. image:: curve_count.png

Count over one tone period against ITD from the model at typical, with the main testbench's
transistor counts (320 and -320 at 20 us and 5 kHz, CI run; -1441 at -90 us and 5 kHz and 1922 at
120 us and 1 kHz, ``make typ``). At 1 kHz the count saturates beyond 128 us and sets overflow.

.. image:: curve_trim.png

Frequency against trim code at 1.8 V and 27 C for each process corner (codes 0, 4, ..., 28 and 31,
and the codes the search adds). The best codes are 12 (8.005 MHz, typical), 19 (7.967 MHz,
slow_cold) and 7 (8.010 MHz, fast_hot). The ring spans 6.51 to 10.22 MHz at typical, 6.01 to 9.11
at slow_cold and 7.00 to 11.35 at fast_hot.

.. image:: curve_drift.png

Frequency at each corner's best code across supply and temperature, from its trimmed value. The
largest change is -13.87 percent at fast_hot, 1.98 V and 85 C, and the largest rise +5.08 percent
at fast_hot, 1.8 V and -20 C.

.. image:: curve_skew.png

Channel-to-channel timing at 1 kHz over 30 mismatch samples at typical, untrimmed, on the
schematic comparators: sigma 0.49 us, mean -0.09 us, samples from -0.84 to +0.90 us.

.. image:: layout_itd_ring.png
   :width: 48%
.. image:: layout_itd_bias.png
   :width: 48%
.. image:: layout_itd_buf.png
   :width: 48%
.. image:: layout_itd_idle.png
   :width: 48%

The drawn ring (48.9 x 35.2 um), bias with its common-centroid trim array (114.7 x 122.4 um),
buffer (12.7 x 7.1 um) and hold timer (17.8 x 11.3 um), drawn by ``layout/plot.py`` from the GDS
that ``make layout`` builds.

Changes from the published delay estimator
------------------------------------------

The design carries the adaptive delay estimator of *Low-power integrated circuits for the
detection and localization of firearm shots* (A. Chacón Rodríguez, section 5.2.3) to SKY130. That
estimator stored both channels in delay lines of 128 stages and moved a pointer along one of them
until the edges of the two channels met, in a 0.5 um CMOS process. Its area and power grew with
the delay range, and its resolution was the delay of one stage.

Here the delay lines are gone. A ring of seven stages measures the time between the two edges
directly, and an up/down counter accumulates it, so the range is set by the counter's width and
the tone, not by the number of stages, and neither the area nor the power grows with it. The
ring runs only inside windows, which is where the power goes. Because the ring holds its phase
between windows, the count of a long run keeps one quantization step of error instead of one a
window. A current-starved ring drifts with supply and temperature and spreads with process, so a
5-bit current trim centres it at 8.00 MHz, and part of its current follows the supply to hold the
drift within 20 percent. The process moves from 0.5 um to SKY130, with its 1.8 V devices and the
kit's standard cells for the logic.

Make targets
------------

Every target builds what it needs from a fresh clone. Run times are wall times on our 8-core
machine on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Target
     - What it does
     - Run time
   * - ``make typ ITD=20u F=5k``
     - the main testbench at typical, channel A leading, and its count (320)
     - about 15 minutes on one core; ``make typ`` prints its own estimate first (117 and 152
       CPU-minutes at -90 us, 5 kHz and 120 us, 1 kHz)
   * - ``make model``
     - the model testbench at typical: parameter decks, model, transistor main deck, noisy
       events
     - 13.4 minutes, 15.6 CPU-minutes
   * - ``make flow``
     - the counter through the stock OpenROAD flow, with its slack and violations
     - 1.5 minutes
   * - ``make layout``
     - gdstk drawings, the implant enclosure rules nsd.5a and psd.5a, DRC, LVS and extraction
       of the four drawn blocks, and their plots
     - under a minute with the GDS built
   * - ``make corners``
     - the block testbenches at the three corners and three crossings, into ``doc/corners.rst``
     - 33 minutes on 2 cores beside a CI run, 41.6 CPU-minutes
   * - ``make mc``
     - the trim law under mismatch, 30 fixed-seed samples, and the bias at three corners
     - 9 minutes on 2 cores
   * - ``make datasheet``
     - the curves above, from the runs that ``doc/curves.py`` names
     - 11.4 minutes on 3 cores, 29.6 CPU-minutes
   * - ``make test``
     - the unit tests and ``signoff run`` of every configuration, as CI runs them
     - 32 minutes on 8 cores before the model (CI run of 4ab1d2c), 47 minutes with it and a
       ``make corners`` run beside it (CI run of a9a273c)
