Envelope at 40 mVpp off at the corners (open)
=============================================

In the whole sign-off run of ``.ci/run`` (``signoff run
signoff/harlev.toml -j 8``, schematic) the envelope holds at typ (+0.34 to
+0.85 dB over the seven levels) and at slow, but not at 40 mVpp at fast and
slow_cold. The detector columns come from ``signoff sim
signoff/harlev.toml peakdet --corner C`` at 0.80 V common mode:

.. list-table::
   :header-rows: 1

   * - Corner
     - 40 mVpp envelope
     - Detector at 40 mVpp, one period after release and at the end of the hold
   * - typ
     - +0.76 dB
     - -0.33 dB and -0.01 dB
   * - fast (ff, 1.32 V, -40 C)
     - +1.34 dB
     - -1.08 dB and -0.86 dB
   * - slow_cold (ss, 1.08 V, -40 C)
     - +1.20 dB
     - +3.86 dB and +3.87 dB, from the bench's start-up
       (``failure_det_vrst_headroom.rst``)
   * - slow (ss, 1.08 V, 85 C)
     - -0.15 dB
     - +0.16 dB and +0.70 dB

Cause
-----

At fast the output is high by about what the detector reads low: the
capture creep of ``failure_det_capture.rst`` grows in the cold, and at
A = 20 mV a millivolt is 0.4 dB. The slow_cold case has not been analysed
at the macro level yet.

At slow the output was low (296 mVpp, -2.48 dB) until the VRST follower
was changed: it sat 28 mV below VCM0, the trough capacitor reset below the
40 mVpp trough, and the detector read 3.2 dB high
(``failure_det_vrst_headroom.rst``). The chargers left on in hold
(``det_hold_hot``) still make the detector read high at 85 C.

The ``steps`` rows at fast and slow_cold fail for the same reason: after
the step down to 40 mVpp the envelope settles outside the band, so no
settling time exists, and ``wake`` shows the same 40 mVpp error when READY
rises. The rows stay in ``signoff/pending``.
