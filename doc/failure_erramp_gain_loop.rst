Gain loop: 45 degrees at the highest slope of the gain law
==========================================================

The gain loop's crossover is the error amplifier's unity-gain frequency
times Vref * d(ln G)/dVCTRL. The lowest slope of the present gain law
(630 mVpp, 1.29 per volt at typ) must cross at 1 MHz or more, and the
highest (100 mVpp, 18.2 per volt at typ) must keep 45 degrees. The ratio of
the two slopes is 14 at typ, so the highest crossover lies near 14 MHz.

Failure
-------

At typ the ``stability`` bench (``signoff sim signoff/harlev.toml stability
--corner typ``, schematic) reads 1.12 MHz at 630 mVpp and 36.6 degrees at
100 mVpp (15.6 MHz). Before the tails took their own diode, the same bench
read 1.05 MHz and 41.3 degrees at typ, and held 45 degrees at slow (67.9),
slow_cold (48.5) and fast (49.0), with the lowest crossover 2.9, 1.4 and
2.8 MHz.

Cause
-----

Near 14 MHz the VGA path from VCTRL to the auxiliary output lags by about
30 degrees (its ladder and output poles, and the error amplifier's input
capacitance on the auxiliary output resistance), and the error amplifier's
mirror doublet and second pole add 15 to 20 degrees.

Attempts
--------

Each figure is the 100 mVpp margin and the 630 mVpp crossover at typ, from
a two-level copy of the gain-loop section.

#. Nulling resistor 25, 28, 35, 45 kohm with 0.56 pF: 41.4, 41.3, 41.3,
   35.7 degrees. A larger resistor lifts the high-slope crossover with its
   zero.
#. Miller capacitor 0.4, 0.53, 0.6 pF with a 35 to 40 kohm zero resistor: 23,
   46.6 (0.995 MHz, no wire loads), 42.4 degrees (0.94 MHz). The margin
   and the lowest crossover trade one for the other.
#. Pairs of 12 um2 (44.2 degrees, 1.02 MHz), mirror resistors of 32 and
   48 kohm (42.1, 44.6 degrees), a 30 uA output load (41.9 degrees).

Fix
---

The rebuilt VGA stages (bleed loads, a common-mode loop per cell) flatten
the gain law: with the 0.56 pF cut, the crossovers of the seven levels span
4.0 to 9.1 MHz at typ and 5.4 to 11.5 MHz at fast, a ratio under 3. Their
path lags more at those levels, though, so the margin fell to 42.9 degrees
at typ (630 mVpp) and 29.4 degrees at fast (400 mVpp), from a copy of the
bench's gain-loop section alone (``build/ea2/mk.sh``, schematic).

With the flat law the crossover can come down. The Miller capacitor is now
1.27 pF (the 35 kohm zero moves to 3.6 MHz):

#. 1.0 pF at typ: 68.2 degrees worst, lowest crossover 2.52 MHz.
#. 1.27 pF at typ: 78.6 degrees worst, lowest crossover 2.02 MHz; kept.

Cut with 1.27 pF and the 36 um2 pairs of ``failure_erramp_offset.rst``, from
the same gain-loop copy (schematic); slow is with the 16 um2 pairs:

=========  ==================  =====================
Corner     Worst margin        Lowest crossover
=========  ==================  =====================
typ        74.0 deg (630)      2.04 MHz (250)
fast       58.6 deg (400)      2.79 MHz (100)
slow_cold  69.6 deg (40)       0.956 MHz (100), misses
slow       92.1 deg (63)       1.91 MHz (250), 16 um2 pairs
=========  ==================  =====================

The 36 um2 pairs halve the slow_cold crossover (1.88 MHz at 100 mVpp with
16 um2 pairs, 73.97 degrees worst), so the kept cut is 1.27 pF with the
16 um2 pairs: typ 78.6 degrees, 2.02 MHz; fast 63.7 degrees, 2.77 MHz;
slow_cold 74.0 degrees, 1.88 MHz; slow 92.1 degrees, 1.91 MHz.

The Miller capacitor is now 0.98 pF, with a 22 kohm zero resistor and a lead
capacitor across the auxiliary pair's degeneration, so that the +20 dB step
settles at ``slow`` (``failure_settle_up_phase.rst``).
