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

None kept: the pair and mirror changes cost offset (see
``failure_erramp_offset.rst``). A gain law whose slope varies by less than
13 between 630 and 100 mVpp, or a VGA path with less lag at 14 MHz, closes
the row at typ.
