Detector offset budget
======================

Each device of the rebuilt detector's path (not in the macro,
``failure_det_loop_speed.rst``) was given a 1 mV source in series with its
gate, one at a time, in a DC scratch deck (``build/offset/offset.sp``, built by
``build/offset/gen.py`` from the cell file, ``typ``, 10 nA of load on the hold
node). The shift of the crest or trough output, times the device's threshold
sigma from the kit's mismatch parameters (``sg13g2_lv_nmos_delvto_mm`` of
3.9 mV um, ``sg13g2_lv_pmos_delvto_mm`` of 2.2 mV um, over the square root of
the gate area), gives each device's share of the stored amplitude's sigma.

.. list-table::
   :header-rows: 1

   * - Device (one OTA)
     - Size
     - Shift of A for 1 mV
     - Sigma on A, mV
   * - input pair, each
     - 60u/2u
     - 1.00
     - 0.36
   * - fold sources, each
     - 24u/8u
     - 1.85 to 1.93
     - 0.29 to 0.31
   * - PMOS cascodes, each
     - 5u/0.5u
     - 0.07
     - 0.09
   * - NMOS cascodes, each
     - 2.5u/0.5u
     - 0.02 to 0.03
     - 0.07 to 0.10
   * - mirror devices, each
     - 3u/12u
     - 1.10 to 1.12
     - 0.71 to 0.73
   * - every buffer device
     -
     - under 0.0003
     - under 0.001

The buffers lie inside the loop and add nothing. One OTA path gives 1.24 mV
(crest) and 1.22 mV (trough), and the stored amplitude 1.74 mV sigma, against
the detector's share of about 0.5 mV.

Cause
-----

The fold sources run at three times the tail current, so that the cascode
source that takes the compensation current moves little as the pair steers
(see ``failure_det_loop_speed.rst``). That puts their gm, and the mirror's,
at 1.9 and 1.1 times the pair's.

Fix
---

Not built. The fold and mirror currents must fall towards the tail current
(a gm ratio of 0.3 needs fold sources near 1.2 times the tail at low gm/ID),
and the mirror devices need about ten times their area, which puts a doublet
near 0.4 MHz into the loop. Both wait on a compensation that does not use the
cascode source.

First-cut detector in the macro
-------------------------------

The detector in the macro stores A with 2.46 mV sigma over 40 mismatch samples
(``det_offset_40``); its device-by-device shares are in ``offset_budget.rst``.
There the transconductors' mirrors and fold sources run at 3 to 5 uA with a
gm/ID near 8, the pair at 1.8 uA and 31, so their gm is 0.54 and 0.68 of the
pair's. Source degeneration has no room: the fold sources keep about 0.30 V
and the mirror 0.16 to 0.34 V at typ. The attempts below raise the tail, and
with it the pair's gm, while the folds stay just above it. Figures from
``signoff sim signoff/harlev.toml detoff --corner typ`` and ``peakdet`` at the
four sign-off corners and at 85 C, and a scratch copy of the detector loops of
``stability``, schematic, on the circuit of commit b74fef9.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Why not taken
   * - Every transconductor at a 5 uA tail and 6 uA folds, the charger and
       discharger diodes and shunts narrowed to keep the loop gain (A1)
     - ``det_offset_40`` 1.91 mV
     - Crest margins fall (``slow_cold`` 10 nA 36.9 to 34.8 degrees, ``fast``
       100 nA 44.5 to 42.3): at 1 to 10 nA the crest loop gain is the
       transconductance over XSM's triode conductance, so a narrower diode
       does not restore it. Trough margins fall at 100 nA too
   * - The trough transconductors alone at a 5 uA tail and 6 uA folds
       (fold/pair gm 0.58, mirror/pair 0.39), trough diode 0.8u and shunt
       2.4u (C)
     - ``det_offset_40`` 2.12 mV; every trough margin under 45 degrees rises
       (``slow_cold`` 1 nA 27.3 to 33.7); ``det_hold_hot`` 7.07 to 6.75 mV
     - ``det_capture_630`` at ``slow`` grows from -11.67 to -15.29 mV, as the
       narrower diode gives the discharger less full-scale drive, and
       ``det_capture_40`` at ``slow_cold`` from 1.450 to 1.528 dB
   * - C with the diode at 0.7u, restoring the drive, and the shunt 2.7u (D)
     - ``det_capture_630`` at ``slow`` -12.43 mV
     - Trough margin at ``fast``, 100 nA, 42.3 to 40.3 degrees; ``slow_cold``
       40 mVpp still 1.529 dB; ``fast`` 160 mVpp 5.12 to 5.91 mV

Raising the tail 1.43 times and narrowing the diode by as much still raised
the trough crossovers 12 to 17%; the cause was not found. Not fixed: the
trough needs more large-signal drive without more loop gain at 100 nA, and
the crest a transconductance that rises with XSM's gate conductance. A larger
pair current alone, at the sizes that fit, takes the detector to about 1.9 mV,
and ``det_offset_40`` stays in ``signoff/pending``.
