VRST follower at 1.08 V
======================

The single-stage VRST follower (NMOS pair, PMOS mirror) loses gain at
slow_cold, 1.08 V, with a 0.85 V common mode. VRST then sits 37 mV below
VCM0, outside the 10 mV window between the smallest crest and trough. At
40 mVpp the trough capacitor resets below the trough and stays there, so the
stored amplitude is 5.2 dB high
(``signoff sim signoff/harlev.toml peakdet --corner slow_cold --at vcm=0.85``,
schematic). The 630 mVpp case in the same run captures the 1.01 V crest
within 0.19 dB.

At typical the offset is -2.3 mV, and at fast and 85 C it is +4 mV. The
follower needs more gain with less headroom. A folded-cascode first stage like
the mux followers would do it, but it costs about 5 uA more than the 6 uA
allowed for the block.

Cause
-----

At 1.08 V the mirror diode puts X about 0.49 V below VDDA, while the
weak-inversion 40u/8u pair put its source TF only 0.25 V below VCM0. The
left input device then ran with 47 mV across it at ``slow``, in triode, and
the offset grew to -28 mV. At ``slow`` the trough capacitor reset below the
40 mVpp trough: the detector read 3.2 dB high and the envelope was
-2.48 dB.

Fix
---

The pair is now 10u/32u, the same 320 um2 of gate, and runs well above
threshold, so TF sits lower and the left device stays saturated. The mirror
is 16u/4u; a wider or longer mirror gave more offset at ``slow``, not less.
The bench prints the offset before a reset as ``vrst_off_40_mv``
(``signoff sim signoff/harlev.toml peakdet --corner C``, schematic; the
earlier figures come from the same bench run on the earlier follower):

.. list-table::
   :header-rows: 1

   * - Corner
     - VRST - VCM0, 40u/8u pair
     - VRST - VCM0, 10u/32u pair
   * - typ
     - -1.9 mV
     - -1.1 mV
   * - slow
     - -28.4 mV
     - -5.5 mV
   * - slow_cold
     - -13.1 mV
     - -5.1 mV
   * - slow_cold, 0.85 V common mode
     - -36.9 mV
     - -7.4 mV
   * - fast
     - +1.6 mV
     - +1.6 mV
   * - fast, 85 C
     - +3.9 mV
     - +2.8 mV

At ``slow`` the detector's 40 mVpp capture error went from +3.21 dB to
+0.16 dB, and the whole-macro envelope now lies within -0.15 and +0.40 dB
(``signoff sim signoff/harlev.toml envelope --corner slow``, schematic).

The price is speed: the pair's gm fell from 58 uS to 22 uS at typ (an
operating point of ``harlev_cmref`` alone, not kept as a bench), and the
VRST loop crosses over at 0.35 MHz into 8 pF, with 55 degrees of margin
unloaded (``stability`` at typ). A reset of 125 ns no longer restores VRST
after a large one-sided charge. The detector bench starts with TR near
0.3 V, and at ``slow_cold`` its 40 mVpp capture error after three resets
went from +1.89 dB to +3.86 dB. In the macro both capacitors of a detector
sit about equally either side of VRST, and the ``slow_cold`` envelope moved
from +1.30 dB to +1.20 dB (``envelope --corner slow_cold``, schematic).

With this follower, the whole macro's power-down operating point at
``slow_cold`` failed to converge within ngspice's default 100 iterations
per gmin step, and every whole-macro bench stopped before its transient.
``signoff/harlev.toml`` now sets ``itl1=1000``, a DC limit only; ``agc`` at
typ still gives 432.5 mVpp.

A folded-cascode follower would remove the remaining offset at 1.08 V, at
the current noted above.
