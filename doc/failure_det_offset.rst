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
