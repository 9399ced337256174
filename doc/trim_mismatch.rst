Trim law under mismatch
=======================

The ring current is (48 + code) units of the bias block's trim array, and a unit is 1/60 of the
ring current at code 12. Each unit is a standard-Vt PMOS of W=0.42 L=10 at 25 nA. Every trim
unit is its own instance of ``itd_bias_unit``, so a mismatch run draws each of them separately,
as they are drawn, and each group shares one series switch and one lvt cascode. The reference
and always-on groups are written with ``m``, which draws the spread of their sum once. A unit spreads about 3.4 percent, as the run
below shows. The step that moves most under mismatch is the carry from code 15 to 16, where 31
units switch, so its sigma should be about sqrt(31) x 3.4 percent, or 0.19 LSB.

The law must be monotonic with no step above 2 LSB, so that the trim search always has a code
within one step of 8.00 MHz.

Method
------

``benches/trim_law.sp`` holds the bias block alone, fed 1 uA at ``iref``, and reads the ring
current from a starving-size NMOS on ``vbn``. It steps the code from 0 to 31 in one ngspice
session with ``alterparam`` and ``reset``, taking an operating point at each code. signoff keeps
a sample's mismatch across ``reset``, and the deck checks this by simulating code 12 once more at
the end: the two currents agree exactly (``repeat_ppm = 0``) in every sample. 1 LSB is the code
12 current of the same sample over its 60 units, so a sample's gain error and the mismatch of
the reading device drop out of the steps.

Two rows of ``benches/mc.toml`` judge every sample at the typical corner: ``trim_step_max``
(at most 2 LSB) and ``trim_step_min`` (at least 0 LSB). The run is

.. code-block:: shell

   make mc        # signoff run benches/mc.toml -j 2 --out build/mc

with 30 samples on fixed seeds 1 to 30, on the schematic with estimated wire loads. It takes 9
minutes on 2 cores, and the same configuration runs the bias block's own testbench at the three
corners.

Is the mismatch drawn per unit?
-------------------------------

Two figures of the same run show it. The step from code 0 to 1 switches one unit, and its
sigma over the 30 samples is 0.044 LSB, which is the spread of one unit. The carry from 15 to 16
has a sigma of 0.209 LSB, close to the sqrt(31) x 0.044 = 0.25 LSB of 31 independent units.
Every sample also repeats its code 12 current exactly after the sweep (``repeat_ppm = 0``).

Result
------

With mismatch every one of the 30 samples holds both rows. The largest step is 1.646 LSB
(sample 25, the carry from 15 to 16) and the smallest is 0.641 LSB (sample 2, from 23 to 24).
Over the samples the largest step averages 1.12 LSB and the smallest 0.85 LSB.

======  ===========  ============  ===========  ===========  ==============
Sample  Largest      Smallest      Furthest     Carry        Code 12
        step (LSB)   step (LSB)    from 1 LSB   15 to 16     current (uA)
======  ===========  ============  ===========  ===========  ==============
1       1.191        0.688         7 to 8       1.055        1.603
2       1.026        0.640         23 to 24     0.821        1.613
3       1.096        0.703         15 to 16     0.703        1.442
4       1.015        0.896         29 to 30     1.015        1.775
5       1.268        0.881         15 to 16     1.268        1.430
6       1.095        0.666         15 to 16     0.666        1.452
7       1.043        0.916         27 to 28     0.921        1.633
8       1.080        0.903         15 to 16     0.903        1.398
9       0.975        0.641         15 to 16     0.641        1.497
10      1.190        0.982         15 to 16     1.190        1.581
11      1.077        0.809         29 to 30     0.905        1.719
12      1.086        0.876         27 to 28     0.905        1.506
13      1.158        0.913         7 to 8       0.913        1.478
14      1.065        0.906         29 to 30     1.026        1.701
15      1.132        0.895         15 to 16     1.132        1.479
16      1.043        0.792         15 to 16     0.792        1.819
17      1.167        0.874         27 to 28     0.874        1.427
18      1.118        0.937         15 to 16     1.118        1.465
19      1.042        0.879         27 to 28     1.042        1.668
20      1.272        0.923         15 to 16     1.272        1.549
21      1.063        0.823         15 to 16     0.823        1.642
22      1.129        0.943         29 to 30     0.990        1.215
23      1.189        0.885         15 to 16     1.189        1.609
24      1.029        0.732         23 to 24     0.812        1.435
25      1.646        0.988         15 to 16     1.646        1.354
26      1.151        0.929         3 to 4       0.929        1.647
27      1.070        0.728         15 to 16     0.728        1.580
28      1.116        0.952         3 to 4       0.966        1.424
29      1.045        0.942         29 to 30     1.045        1.552
30      1.082        0.913         15 to 16     0.913        1.388
======  ===========  ============  ===========  ===========  ==============

Note that the code 12 current itself spreads by 8.7 percent (sigma) over the samples, from 1.215
to 1.819 uA. The trim array accounts for little of that. The rest comes from the NMOS reference
mirrors and the reading device, and the trim search takes it out along with the process corner.

Verdict: met. Every code step of every sample lies between 0 and 2 LSB
(``signoff run benches/mc.toml -j 2 --out build/mc``, typical, 30 samples, schematic,
2026-12-21, on the bias with grouped switches and cascodes).
