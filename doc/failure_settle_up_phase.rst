+20 dB step at a refresh start misses 600 ns at slow
===================================================

The ``steps`` bench makes each +20 dB step at a zero crossing of the input as
a detector reset starts, and the project row ``settle_up_crest`` reads the
output envelope at each crest, 250 ns apart, with the entry into the 1 dB
band interpolated between crests. There the fresh capacitor comes last, and
the gain loop has the least time. With the error amplifier of commit
f1503a9 the 63 to 630 mVpp step at ``slow`` (ss, 1.08 V, 85 C) entered the
band 712 ns after the step against 600 ns
(``signoff sim signoff/harlev.toml steps --corner slow``, extracted
stages). The row ``settle_up``, which counts whole 500 ns periods, read
500 ns for the same step and did not see it.

Crests after the 63 to 630 mVpp step at ``slow``, from a scratch deck of
the whole macro that makes the same step at 3.5 us (extracted stages;
AUX is AUXP - AUXN, which the loop holds at 200 mV):

.. list-table::
   :header-rows: 1

   * - Crest after the step
     - 87 ns
     - 344 ns
     - 603 ns
     - 856 ns
     - 1105 ns
   * - Output
     - 1241 mVpp
     - 586 mVpp, +3.32 dB
     - 463 mVpp, +1.26 dB
     - 430 mVpp, +0.62 dB
     - 429 mVpp, +0.60 dB
   * - VCTRL, AUX
     - 0.666 V, 445 mV
     - 0.367 V, 292 mV
     - 0.295 V, 216 mV
     - 0.280 V, 205 mV
     - 0.281 V, 199 mV

Cause
-----

The gain loop was too slow at the low end of the gain law at ``slow``: its
crossover was 0.89 MHz at 400 mVpp and 1.14 MHz at 630 mVpp, where the
architecture asks at least 1 MHz (``failure_erramp_gain_loop.rst``). The
stage cells of commits fe83844 and 28f5fa3 lowered the law's slope there
by 25 to 30% at ``slow``, and the path from VCTRL to AUX, through the
ladders' resistor strings into the switch gates, lags 30 degrees at 2 MHz at
the 630 mVpp point at typ. The Miller capacitor could
not shrink, because the highest slope (40 mVpp at ``slow_cold`` and
``fast``) kept only 48.8 and 53.0 degrees: each fold node of the error
amplifier has a pole near 10 MHz, a cascode's 1/gm at 0.83 uA on the fold
node's capacitance.

Two smaller terms add to it at the 603 ns crest. The fresh detector stores
the crest 12.6 mV short one period after its release (``det_capture_630``),
so the output sits 0.6 dB above AUX's prediction; and from 75 to 200 ns AUX
clips near 467 mV, where the auxiliary pair is fully steered and only about
2 uA reaches the Miller capacitor.

Attempts
--------

Gain-loop figures from a copy of the ``stability`` bench's gain-loop section
at the four corners, extracted stages:

.. list-table::
   :header-rows: 1

   * - Change in ``harlev_erramp``
     - ``slow`` crossover at 400 and 630 mVpp
     - Least margin
     - Result
   * - none (commit f1503a9)
     - 0.89, 1.14 MHz
     - 48.8 degrees (``slow_cold``, 40 mVpp)
     - misses
   * - Miller capacitor 25.3 um square
     - 1.17, 1.46 MHz
     - 42.2 degrees (``fast``, 40 mVpp)
     - margin lost
   * - the same with XRZ at 180, 100 or 70 um
     - 1.14 to 1.15, 1.40 to 1.42 MHz
     - 26.2, 41.5 and 35.8 degrees
     - margin lost
   * - stage 2's ladder resistors halved and their sources doubled, Miller
       capacitor 26.9 um square
     - 0.99, 1.24 MHz
     - 46.0 degrees
     - too little, and the stage cells change
   * - first stage at twice the current, Miller capacitor 31.9 um square
     - 0.15 to 0.5 MHz
     - VCTRL off its regulated value
     - the tails leave saturation at ``slow``: 0.3 V across the degeneration
   * - a slew booster that copies booster 1's current into the Miller
       capacitor while AUX is over the reference by about 110 mV
     - unchanged
     - unchanged
     - ``slow`` +0.89 dB at the 604 ns crest, but typ and ``fast``
       undershoot to -2.02 and -1.18 dB near 360 ns, because AUX lags VCTRL
       by 60 to 80 ns as it leaves clipping; not taken

Fix
---

A 0.27 pF capacitor XCS across the auxiliary pair's degeneration puts a zero
near 10 MHz that cancels the fold nodes' pole; its own pole follows at
1 + gm R times the zero. The reference pair keeps its resistors, and no DC
current or voltage moves, so the offset, the Gm ratio and the linear range
stay as they were (``erramp`` at typ: 1.49 mV sigma over 10 samples, Gm
ratio 0.998 to 1.002, 0.962 at 250 mV). With that margin the Miller
capacitor comes down to 0.98 pF (25.6 um square) and XRZ to 22 kohm; at
35 kohm the 40 mVpp crossover at ``fast`` ran to 13.5 MHz. XCS is the last
device of the cell, so every other device keeps its mismatch draw.

Gain-loop figures from the copy of the gain-loop section (``stability`` at
``fast`` and ``slow_cold`` prints the same), and the scratch step deck's
crest nearest 605 ns, extracted stages:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin
     - Lowest crossover
     - 63 to 630 mVpp step, crest near 605 ns
   * - typ
     - 57.8 degrees (630 mVpp)
     - 2.01 MHz (400 mVpp)
     - +0.11 dB
   * - ``slow``
     - 70.1 degrees (630 mVpp)
     - 1.13 MHz (400 mVpp)
     - +0.74 dB
   * - ``slow_cold``
     - 52.6 degrees (40 mVpp)
     - 1.55 MHz (250 mVpp)
     - +0.01 dB
   * - ``fast``
     - 49.4 degrees (630 mVpp)
     - 2.75 MHz (400 mVpp)
     - -0.19 dB

In the CI run of commit 9e12840 (``.ci/run`` on a clean clone, extracted
stages) ``settle_up_crest`` reads 316.9 to 328.8 ns at typ, 351.5 to
572.0 ns at ``slow``, 426.4 to 477.3 ns at ``slow_cold`` and 339.5 to
393.0 ns at ``fast``; the 63 to 630 mVpp step is the longer one except at typ
(316.9 ns, against 328.8 ns for 40 to 400 mVpp).

What the faster loop costs, from the same run against the run of commit
d44fd36, whose other cells are the same:

- ``envelope_thd_high_gain`` at ``slow`` reads -40.33 dBc (limit -40), from
  -41.28, which fits a loop that passes more of the detectors' hand-over to
  the gain (not run further).
- ``envelope_mismatch`` reads -2.29 dB in sample 4, from -2.27. With the
  same draws side by side (``signoff sim signoff/harlev.toml mismatch
  --corner typ --samples 4``), sample 4's two periods read -2.27 and
  -2.24 dB with the old cell and -2.29 and -2.22 dB with the new one: the
  mean stays at -2.26 dB, and the periods spread apart.
- ``release_phase`` (the tone shifted 90 degrees, ``signoff sim
  signoff/harlev.toml envelope --corner typ`` and ``slow``) reads -1.1858 and
  -1.5214 dB at 40 mVpp, against -1.1830 and -1.5153 dB with the old cell
  side by side.
- ``thd`` at ff, 1.08 V, 85 C reads -34.152 dBc at the 630 mVpp gain with
  either cell (``signoff sim signoff/harlev.toml thd --corner fast --at
  vdd=1.08 --at temp=85``).
