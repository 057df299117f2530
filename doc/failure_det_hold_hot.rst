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

Whole macro at 85 C
-------------------

The project row ``envelope_40_hot`` runs the whole macro at 40 mVpp for
4 us (``hold40``, extracted stages, sequencer RTL) at typ and fast, 85 C,
1.08 to 1.32 V. On the circuit of this note it reads -1.33 to -1.18 dB at
typ and -2.80 to -2.58 dB at fast, the worst at fast and 1.08 V (limit
±1 dB). The comparator passes the larger stored amplitude, which is always
the detector that has held longer, so the hold growth sets the gain. At
fast and -40 C the same bench reads -0.17 dB, at typ and 27 C +0.23 dB, and
at slow (85 C, 1.08 V) -0.49 dB.

A DC run of single devices at fast and 85 C (a scratch deck, not kept)
gives the floor that a hard-off can reach: a 2u/1u ``sg13_lv_pmos`` at
VSG = 0 passes 0.30 nA, and a 1u/1u ``sg13_lv_nmos`` 4.0 nA at VGS = 0,
1.05 nA at -50 mV and 0.28 nA at -100 mV.

Cause, in more detail
~~~~~~~~~~~~~~~~~~~~~

Crest: the standing-current mirror's XSM (0.5u/2u, about 0.3 V of
saturation voltage) runs in triode with the charger gate 0.2 to 0.3 V under
VDDA. At 85 C the diode then takes the part of the standing current that
XSM no longer supplies, 50 to 100 nA at zero error, and the stored crest
settles 5 to 7 mV above the input's. XSM's triode conductance on the gate is
also what gives the crest loop its margin at 1 and 10 nA.

Trough: the transconductor's wide-swing cascoded mirror stops sinking
cleanly under about 0.4 V, so in hold the trough gate rests only 7 to 22 mV
under SN.

Attempts
~~~~~~~~

Each attempt is the detector of commit 518f9da with the change named.
Figures from ``signoff sim signoff/harlev.toml peakdet`` (schematic
detector), a scratch copy of the detector loops of ``stability``
(schematic), and ``hold40`` (extracted VGA stages, schematic detector).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Why not taken
   * - Crest: split the output cascode into XNC and a sense twin whose
       share of the cascode current is compared with a unit of an 8-unit
       PMOS mirror (XSM 7 units, saturated); when the transconductor
       sources a quarter to two fifths of the standing current the release
       pulls the gate to VDDA (c1 to c3)
     - Hot hold current at fast and 85 C from 9.2/8.2 to 3.0/2.0 nA
       (released at a crest/at a zero crossing); ``droop_40_mv`` 7.07 to
       3.95 mV
     - With XSM saturated nothing loads the gate: crest margins fall to
       31.7 degrees (slow_cold, 10 nA) and 23 of the 32 capture figures
       grow. A twin on one 4u cascode took 13% of the current, not 20%,
       and stayed tripped while the transconductor still sank 0.9 uA (c1)
   * - c3 with long 0.5u/16u mirror units (c4), or with 140 kohm in series
       with XSM (c5)
     - c4: hold current 9.1/5.4 nA; c5: 8.1/4.9 nA
     - The triode load comes back and the creep with it
   * - c3 with the crest shunt at 3:1 (c6)
     - Hold current 4.1/2.3 nA at fast and 2.6/0.7 nA at typ, 85 C;
       ``hold40`` at 85 C +0.04 dB (typ) and -1.12 dB (fast); margins kept
     - 20 of 32 capture figures grow: slow 630 mVpp from -11.7 to
       -20.8 mV, slow 160 mVpp from -4.1 to -7.9 mV. With the gate parked
       at VDDA each crest waits for the twin to release, on tens of
       nanoamperes, and for the gate to slew about 0.3 V
   * - Crest without the trip: XSM and its diode as eight 0.75u/1u units, so
       that XSM stays saturated to about 0.1 V of VDDA; a follower XK that
       parks the gate, once it rises, where a short replica diode at about
       0.12 uA puts the charger at 25 to 50 nA, opened in reset; a 120u/0.13u
       off PMOS on the replica node that turns the park off at fast and 85 C,
       where its leakage matches the replica's sink; the mirror at 0.8 um and
       the shunt's source resistor a PMOS driven from NB (x16)
     - Crest hold current at fast and 85 C 4.05/2.95 nA; largest magnitude
       of each capture row 1.12 dB, 1.29 dB, 4.72 mV, 11.25 mV against
       1.50 dB, 1.68 dB, 5.29 mV, 11.67 mV; every crest margin 45.4 degrees
       or more (36.9 at the least before). ``hold40`` alone: -0.49 dB at typ
       and 85 C, -1.34 dB at fast at worst
     - Best crest cut, not yet run with cand2 nor in the macro at 27 C and
       at slow. Its park turns off by a balance of leakage against a sink
       (135 and 137 nA at fast and 85 C): at half the leakage it would stay
       partly on. 10 of the 32 corner values grow at 27 C, all under the
       rows' largest magnitudes; 0.42 mV of slack on slow 630 mVpp
   * - Trough: a simple long NMOS mirror on the transconductor's output and
       a follower clamp 3 n·UT under SN, referred to a replica of the
       discharger diode (cut 1)
     - Hold current 6.9/3.7 nA
     - The weak-inversion mirror leaves the transconductor a gain of about
       22; its offset moves from -1 to -9 mV over the gate's range, and TR
       settles 4 to 12 mV above the trough
   * - Trough: a transconductor of its own with a regulated-cascode mirror
       (0.2 uA boosters, the output booster bounded in hold), the gate 50 to
       95 mV under SN in hold; trough shunt 3:1 (cut 2) and 11:1 (cut 3)
     - Cut 3: hold current at fast and 85 C from 7.5/4.4 to 1.3/0.8 nA;
       ``hold40`` -0.04 dB (typ) and -1.39 dB (fast)
     - Cut 2's margins at 1 nA fall from 84 to 14 degrees (typ). Cut 3
       grows 9 of 32 capture figures (p0 at typ, slow and fast; slow
       630 mVpp to -12.9 mV) and the slow_cold trough margin at 1 uA from
       43.2 to 41.7 degrees
   * - Cut 3 with a 12:1 shunt degenerated by 65 um of rhigh on its gate
       side and a 0.15u/5u NMOS in triode (gate on VDDA) from its source to
       SN, which tracks the discharger: about 76 kohm at fast, 220 kohm at
       slow (cand2)
     - Trough hold current at fast and 85 C 1.26/0.78 nA. Largest magnitude
       of each capture row at the sign-off corners: 1.45 dB, 1.44 dB,
       4.63 mV, 11.42 mV against 1.50 dB, 1.68 dB, 5.29 mV, 11.67 mV;
       trough margins 43.3 degrees or more where they were 43.2 or more.
       ``hold40`` alone: typ and 85 C -0.18 dB at worst, fast -1.67 dB
     - Best trough cut, not yet run with a crest cut nor in the macro at
       27 C and at slow. Released at a crest, it still reads
       -0.79 and -0.63 dB at 40 mVpp at typ and fast (-0.36 and +0.01
       before): the gate starts each capture from 0 V
   * - c6 and cut 3 together
     - ``hold40`` at fast and 85 C +0.10 to +0.15 dB: met
     - Typ at 85 C reads +1.23 to +1.30 dB, typ at 27 C +1.40 dB and slow
       +1.90 dB (limit ±1 dB; +0.23 and -0.49 dB before): both detectors
       now capture short at 40 mVpp, as each crest and trough first waits
       for its gate to leave the rail (``peakdet`` at typ, released at a
       crest: -3.2 mV)

x16 and cand2 together (``signoff sim signoff/harlev.toml hold40``, with
``--corner C --at temp=T`` for the other corners, extracted stages, each
at 1.08, 1.2 and 1.32 V) meet ``envelope_40_hot``: typ and 85 C +0.62 to
+0.77 dB, fast and 85 C -0.18 to -0.07 dB. The same bench then reads
+0.63 to +0.75 dB at typ and 27 C, +0.14 to +0.28 dB at fast and -40 C,
+0.89 to +1.11 dB at slow and +0.94 to +1.07 dB at slow_cold (before:
+0.23 dB at typ, 1.2 V, and -0.49 dB at slow, 1.08 V): at each sign-off
corner's own supply it stays within ±1 dB, by 0.06 dB at slow_cold, and
at slow and slow_cold with 1.2 and 1.32 V it misses. The detectors now
store short at 40 mVpp when cold. ``peakdet``, the loops and the other
macro benches were not run on the pair, and neither is taken.

The crest cuts with the gate parked at VDDA trade the hold at 85 C against
the return at the next crest: a gate parked far enough from the threshold
to leak under 1 nA hot must slew 0.3 V or more on the transconductor's
small-error current before the charger conducts. x16 parks the gate near
the charger's turn-on instead and turns the park off hot by a leakage
balance, which a design should not rest on. Next, run x16 and cand2
together through ``peakdet``, the loops and the macro benches at every
corner, and replace x16's leakage switch with a park whose distance from
the turn-on is a fixed few n·UT at every temperature. Not fixed;
``envelope_40_hot`` and ``det_hold_hot`` stay in ``signoff/pending``.
