Envelope at 40 mVpp off at the corners (open)
=============================================

In the whole sign-off run (``signoff run signoff/harlev.toml -j 8``,
schematic) the envelope holds at typ (+0.34 to +0.84 dB over the seven
levels) and at every level from 63 mVpp up at every corner, but not at
40 mVpp:

.. list-table::
   :header-rows: 1

   * - Corner
     - 40 mVpp envelope
     - Detector at 40 mVpp (``peakdet``)
   * - typ
     - +0.72 dB
     - -0.34 dB one period after release, -0.02 dB at the end of the hold
   * - fast (ff, 1.32 V, -40 C)
     - +1.33 dB
     - -1.09 dB and -0.87 dB
   * - slow_cold (ss, 1.08 V, -40 C)
     - +1.30 dB
     - not run at 0.80 V common mode
   * - slow (ss, 1.08 V, 85 C)
     - -2.48 dB
     - not run at 0.80 V common mode

Cause
-----

At the cold corners the output is high by about what the detector reads
low: the capture creep of ``failure_det_capture.rst`` grows in the cold,
and at A = 20 mV a millivolt is 0.4 dB. At slow the output is low instead
(300 mVpp); that case has not been analysed yet. The chargers left on in
hold (``det_hold_hot``) pull the same way at high temperature.

The ``steps`` rows at these corners fail for the same reason: after the
step down to 40 mVpp the envelope settles outside the band, so no settling
time exists, and ``wake`` shows the same 40 mVpp error when READY rises.
The rows stay in ``signoff/pending``.
