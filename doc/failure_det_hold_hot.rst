Stored amplitude grows in hold at fast and 85 C
===============================================

At ``fast`` and 85 C, with 40 mVpp in, the stored amplitude grows by
3.43 mV over the 370 ns hold window of the detector bench, against a
project limit of ±0.5 mV (``det_hold_hot``). At typ and 27 C it grows by
0.72 mV. Figures from the ``peakdet`` runs of the whole sign-off run
(``signoff run signoff/harlev.toml -j 8``), schematic.

Cause
-----

The chargers are not off in hold: at 40 mVpp the input never falls far
enough below the stored crest to turn either loop off. The bench prints the
mean charger currents and gate drives over the hold:

.. list-table::
   :header-rows: 1

   * - 40 mVpp, hold
     - typ, 27 C
     - fast, 85 C
   * - Crest chargers, both
     - 3.9 nA
     - 12.5 nA
   * - Crest charger VSG
     - 94 mV
     - 70 mV
   * - Trough dischargers, both
     - 0.7 nA
     - 9.0 nA
   * - Trough discharger VGS
     - -16 mV
     - -14 mV

Crest: the OTA sources only a fraction of a microampere at a 10 to 20 mV
error, less than the standing current of the output cascode. The cascode
therefore keeps conducting, the release never trips, and the gate rests
where the standing-current PMOS runs out of headroom, 70 mV below VDDA.
A 2u/1u ``sg13_lv_pmos`` at VSG = 0 leaks only 0.31 nA at ``ff`` and 85 C
(a DC sweep of one device, not kept as a bench), so the plan's picture of a charger leaking at
VGS = 0 does not hold here.

Trough: the OTA output bottoms out near 0.18 V, only 14 mV below the raised
source SN, and an ``sg13_lv_nmos`` leaks several nanoamperes per square at
that bias at ``fast`` and 85 C. The 21.5 nA together give 4.0 mV over 370 ns
on 2 pF, close to the 3.43 mV measured.

Fix
---

Not built. Both loops need a hard off state in hold that costs no offset
in capture: a crest release that trips at a few millivolts of error rather
than at the cascode's standing current, and a trough gate that goes well
below SN. A higher SN alone is not open: at ``slow`` and ``slow_cold`` the
trough loop already has no crossover at 4 uA (``stability``). The row stays
in ``signoff/pending``.

Rebuilt detector
----------------

A rebuilt detector (not in the macro, ``failure_det_loop_speed.rst``) was tried with voltage-output OTAs on the charger gates and no
standing current or release. Its crest gate now rests within about 30 mV of
VDDA in hold, but the trough OTA's output rests near 0.16 V at 85 C, and the
stored amplitude still grows 12.3 mV over 875 ns at ``fast`` and 85 C
(``signoff sim signoff/harlev.toml peakdet --corner fast``, schematic). See
``failure_det_hold_trough.rst``.

Follower-held trough source
---------------------------

With the slow-path detector of ``failure_det_regulation.rst`` (commit
a98c4a3), SN came from a flipped voltage follower at about 0.2 V, and the
trough gate rested 12.8 mV above SN in hold at ``fast`` and 85 C. The
dischargers passed 15.9 nA and the chargers 9.0 nA, and the stored amplitude
grew 5.01 mV over the hold (4.70 mV with the follower's resistor at
70 kohm), against 3.35 mV with the 40 kohm ``rppd``
(``signoff sim signoff/harlev.toml peakdet --corner fast``, schematic). The
trough OTA's output floor, near 0.18 V hot, sets the gate in hold, so SN
must sit near 0.35 V there for the dischargers to stay off.

Measurement over the whole hold
-------------------------------

The detector bench used to take the growth from one period after release
(3.625 us) to just before the next reset (3.995 us), 370 ns of the 875 ns
hold, with a crest of each input every 250 ns inside that window. It now
captures 40 mVpp, steps the input down 10% at 3.5 us so that no later crest
reaches the stored amplitude, takes the growth from 3.55 to 3.995 us and
scales it to 875 ns (``droop_40_mv``). The bench also releases each case at a
crest and at a zero crossing of the input and adds 160 mVpp; the capture
rows now run at every corner. Figures from
``signoff sim signoff/harlev.toml peakdet --corner C``, schematic, on the
bench of commit 88fb07f:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``droop_40_mv``, scaled to 875 ns
     - Chargers and dischargers in hold, nA
   * - typ, 27 C
     - 0.53
     - 1.04, 0.21
   * - typ, 85 C
     - 3.53
     - 5.62, 2.74
   * - slow (85 C)
     - 1.37
     - 3.32, 0.21
   * - slow_cold
     - 0.09
     - 0.00, 0.00
   * - fast, 27 C
     - 0.05
     - 0.10, 0.00
   * - fast, 85 C
     - 6.82
     - 8.47, 6.09

The row ``det_hold_hot`` (fast, 85 C) reads 6.82 mV against 3.35 mV on the
old window, because the window was less than half of the hold.
