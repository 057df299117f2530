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
     - 2.64 mV at capture, 2.11 mV at the end of the hold; 2.46 mV over
       40 mismatch samples (``det_offset_40``)
     - transconductor mirrors 1.97 mV, fold sources 1.38 mV, pairs
       0.85 mV, crest standing-current devices 0.54 mV
     - below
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

The first-cut detector, device by device
----------------------------------------

The sweep runs the ``peakdet`` circuit at typ (schematic, 40 mVpp, released
at a crest) once for each transistor with a 1 mV source in series with its
gate that weakens it, and once with the opposite sign. A scratch copy of the
cell gives each of the four channels its own subcircuits, so that the same
device in two channels is two draws. The kit's ``delvto`` instance parameter
cannot serve: the typical model library fixes it inside the device
subcircuit, and ``delvto=1m`` on an instance line moves nothing. The gate
source moves the threshold 0.962 mV (NMOS) and 0.993 mV (PMOS) per mV, checked
against a copy of the kit's model line. A is read one period after the release
(3.625 us) and at the end of the hold (3.995 us). Figures in mV of sigma on A:

.. list-table::
   :header-rows: 1

   * - Block
     - Crest, INP (XCP)
     - Crest, INN (XCN)
     - Trough, INP (XTP)
     - Trough, INN (XTN)
   * - input pair
     - 0.30
     - 0.21
     - 0.66
     - 0.40
   * - fold sources
     - 0.52
     - 0.31
     - 1.09
     - 0.59
   * - mirror
     - 0.78
     - 0.44
     - 1.58
     - 0.76
   * - standing-current devices
     - 0.48
     - 0.23
     - --
     - --
   * - charger or discharger mirror
     - 0.16
     - 0.03
     - 0.12
     - 0.22
   * - whole channel
     - 1.12
     - 0.62
     - 2.03
     - 1.07

The buffers add 0.14 (crest) and 0.20 mV (trough), the bias, SN source,
tails, cascodes, release devices and reset switches 0.1 mV or less each, and
every resistor 0.004 mV or less. The detector comes to 2.64 mV at capture and
2.11 mV at the end of the hold; 40 kit-mismatch samples of the cell alone give
2.43 and 2.07 mV, and move the mean of A from 19.09 to 21.32 mV, because the
two crest channels act as a maximum and the two trough channels as a minimum.

The transconductors' mirrors and fold sources carry 83% of the variance. In
hold they run at 3 to 5 uA with a gm/ID of 8 to 9, against 1.8 uA and 31 for
the pair, so their gm is 0.54 and 0.68 of the pair's. Larger devices alone
cannot reach the 0.5 mV share: with the mirrors, fold sources and
standing-current devices ideal, the pairs and the rest still give 0.95 mV.
The largest sizes that look affordable (mirror 4 times the area, which puts
the O1 pole near 9 MHz against loop crossovers of 3.4 to 6.3 MHz; fold sources
16 times, about 9 pF on PB; standing devices 16 times; pairs twice) come to
about 1.15 mV. The rest must come from the circuit: mirror and fold currents
closer to the pair's, a trough capture that completes, and the four-channel
maximum and minimum. The sweep holds for a release at a crest; a release at a
zero crossing changes the order of the channels' captures.

Figures: ``signoff sim`` of scratch sweep decks at typ (228 transients, one
shifted device each) and of a 40-sample mismatch deck of the cell alone,
schematic, on the circuit of commit 518f9da; the decks were not kept.
