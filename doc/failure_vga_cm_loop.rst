VGA stage-1 common-mode loop margin (fixed)
===========================================

Each stage cell holds its output common mode with a loop: the ``rhigh``
sense resistors average the outputs on CMS, a degenerated NMOS pair
compares CMS with VCM0, and its mirror output drives the gates of the ten
PMOS bleeds (BG). BG carries the bleeds' gate area and is the dominant pole.
The ``stability`` bench opens each loop between the amplifier's output and
BG (sections ``cm1lo``, ``cm1hi``, ``cm2lo``, ``cm2hi``).

Failure
-------

Stage 1's loop read 44.9 degrees at typ and 30.5 degrees at ``slow_cold``,
against 45 degrees in the specification. A scratch copy of the four
common-mode sections, run with the kit models and options of ``signoff sim``
(schematic), gives the loop gain itself. At ``slow_cold`` it is 39 dB at DC,
crosses at 5.8 MHz, and its phase is already -112 degrees at 2 MHz.
Replacing the ``rhigh`` sense resistors by ideal ones, as a check only, lifts
the margin to 61.6 degrees at 7.9 MHz. The resistor model puts half of each
resistor's area and edge capacitance on each end, so the sense node sees
about 0.15 pF of the resistors and the amplifier's gate through 100 kohm (eight
800 kohm resistors), a pole near 9 MHz.

Attempts
--------

Stage-1 loop at ``slow_cold`` and typ, scratch copy of the common-mode
sections (schematic); the bandwidth is ``bw`` from a scratch copy at the same
corners.

=============================================  ==========  ==========  ==========  =========================
Change (stage 1)                               slow_cold   typ         slow_cold   bandwidth, MHz
                                               degrees     degrees     crossover   (slow_cold, slow)
=============================================  ==========  ==========  ==========  =========================
as before                                      30.6        44.96       5.77 MHz    21.1, 22.1
bleeds 16/4 um                                 54.7        67.8        2.87 MHz    20.9, 21.4
bleeds 16/6 um                                 69.5        76.6        --          20.5, 20.3
amplifier degeneration 40 kohm                 41.0        54.6        4.54 MHz    --
amplifier degeneration 60 kohm                 48.5        61.0        3.76 MHz    --
sense resistors 400 kohm                       49.6        62.3        7.46 MHz    --
60 kohm and 400 kohm (as built)                66.9        74.2        4.33 MHz    22.3, 23.5
=============================================  ==========  ==========  ==========  =========================

The longer bleeds lower the dominant pole, but at ``slow`` they need more
gate drive than the amplifier's output gives: with 16/6 um stage 1's output
sits 1.9 mV above VCM0 instead of 36 mV, and the bandwidth falls. The
shorter sense resistors quarter the sense node's time constant and take
half of their capacitance off the outputs, so the bandwidth rises.

Fix
---

Stage 1's sense resistors are 152.67 um of ``rhigh`` (400 kohm), its
amplifier's degeneration is 117.9 um of ``rppd`` (60 kohm), and its tails are
3.33 and 4.17 uA, so 0.42 uA across the degeneration still places the outputs
25 mV above VCM0 before the amplifier's own offset. Stage 2's sense
resistors are shortened the same way for its bandwidth, and the stage-1 top
branch is shortened from 6.88 to 5.50 um a side so that stage 1 still reaches
+12 dB at ``slow`` with the heavier sense load. No device was added or
removed.

``signoff sim signoff/harlev.toml stability --corner CORNER`` (schematic),
common-mode sections, degrees:

=========  ======  ======  ======  ======
Corner     cm1lo   cm1hi   cm2lo   cm2hi
=========  ======  ======  ======  ======
typ        74.2    74.2    82.6    82.6
slow       75.2    75.2    83.3    83.2
slow_cold  66.9    66.8    78.4    78.4
fast       78.9    78.9    84.6    84.6
=========  ======  ======  ======  ======

The ``stability`` bench holds VCM0 at 0.80 V, so the crossings ran in the
scratch copy of its common-mode sections (schematic): ``slow`` with 0.85 V
input common mode gives 86.7, 86.7, 88.5 and 88.5 degrees, and ``slow_cold``
with 0.75 V gives 68.2, 68.2, 79.3 and 79.3 degrees.

The same runs give the gain loop, whose law changed with
``failure_vga_low_gain_thd.rst``: 78.7 to 103.1 degrees over the seven
levels and the four corners, with the lowest crossover 1.28 MHz at 630 mVpp
at ``slow`` (1.41 MHz at 400 mVpp at ``slow_cold``), above the 1 MHz that
the step budgets need. At ``slow`` and ``slow_cold`` the row still reads
"not measured", because the first detector's trough loop has no crossover
with a 4 uA load, and at ``fast`` it misses with 40.2 degrees for that loop
at 10 nA; both are listed in ``signoff/pending``.
