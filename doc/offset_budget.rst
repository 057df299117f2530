Offset budget of the stored amplitude
=====================================

The loop regulates G*A to the reference, so every offset in the amplitude
path shifts the output by its share of A. At 40 mVpp A is 20 mV, and the
path must stay within 0.8 mV sigma for the 10-sample ``mismatch`` row to
hold at ±2 dB. Each block's share below was found one device at a time: a
1 mV source in series with the device's gate (or a 1% change of a
resistor) moves A by some amount, and that shift times the device's sigma
from its area (the kit's 3.9 mV um for ``sg13_lv_nmos`` and 2.2 mV um for
``sg13_lv_pmos``) is its share. Shares add as a root-sum-square. Every
figure is from the schematic at typ; the per-device tables are in the
notes named.

.. list-table::
   :header-rows: 1

   * - Block
     - Sigma on A at 40 mVpp
     - Largest shares
     - Source
   * - detector, rebuilt cut (not in the macro)
     - 1.74 mV (crest 1.24, trough 1.22)
     - mirror 0.71 to 0.73 mV a device, fold sources 0.29 to 0.31 mV, pairs
       0.36 mV; buffers about 0
     - ``failure_det_offset.rst``
   * - detector, first cut (in the macro)
     - 2.46 mV over 40 mismatch samples (``det_offset_40``); not swept
       device by device
     - the mux followers carried about 70% of a 4.0 mV sigma in the first
       whole-macro review; the mux is now transmission gates alone
     - finding 10 in ``design_review.rst``
   * - auxiliary VGA unit, both stages
     - about 1.8 mV (1.34 mV simulated before the bandwidth resize, then
       scaled by area)
     - stage-2 pair 0.72 mV, stage-1 pair 0.64 mV, stage-1 sinks 0.60 mV
     - ``failure_vga_offset.rst``
   * - error amplifier
     - 1.58 mV on the auxiliary output (1.49 mV over the 10 samples of
       ``erramp`` at typ), about 0.16 mV on A through the auxiliary gain of
       about 10
     - pairs 0.65 mV each, mirror 0.49 mV each, fold sources 0.28 mV each,
       tails 0.14 and 0.15 mV, cascodes 0.15 mV each
     - ``failure_erramp_offset.rst``

Without the detector the path already comes to about 1.8 mV sigma, more
than twice the 0.8 mV budget, so the budget is not met and stays listed in
``signoff/pending``.

The project row ``det_offset_40`` gives the detector a share of 0.5 mV, which
leaves 0.62 mV for the auxiliary unit and the error amplifier. The
``detoff`` bench puts two detectors on one input and one VRST, as in the
macro, releases both at a crest of 40 mVpp and reads each stored amplitude
against the pin amplitude one period later. Over 40 mismatch samples at typ
(``signoff sim signoff/harlev.toml detoff --corner typ``, schematic)
detector 0 reads 2.46 mV sigma and detector 1 2.14 mV, from -3.45 to
+6.74 mV: the detector as built is the largest share of the path.

The 10-sample ``mismatch`` run of the macro as built (``signoff sim
signoff/harlev.toml mismatch --corner typ``, commit 668d512, extracted
stages) reads -2.05 to +0.27 dB, with 3 of its 40 values outside ±2 dB,
all at 40 mVpp. There the samples spread with 0.71 dB sigma about a mean of
-1.2 dB, while the same macro without mismatch reads -0.08 dB. The mean
moves because the comparator picks the detector with the larger stored
amplitude, so a random offset between the two detectors always raises A.
A spread of 0.71 dB is about 1.7 mV sigma on A at 40 mVpp, the size of
the auxiliary unit's share alone.
