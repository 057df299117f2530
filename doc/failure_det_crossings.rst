Detector at the crossings of the specification's ranges
=======================================================

The rebuilt detector's bench (not in the macro, ``failure_det_loop_speed.rst``) was run once at each crossing, outside CI, with a
throw-away configuration that adds the crossing corners to the locked ones
(``signoff sim build/cross.toml peakdet --corner NAME [--at vcm=...]``,
schematic). The figures are the stored amplitude's error one period after a
reset and its growth over 875 ns of hold after capture, in mV.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Capture 40 / 160 / 630 mVpp
     - Growth 40 / 160 / 630 mVpp
   * - ``slow``, input common mode 0.85 V
     - +3.4 / -33.7 / -167.9
     - +8.6 / +18.0 / +87.1
   * - ``slow_cold``, input common mode 0.75 V
     - +81.3 / +23.7 / -166.0
     - -1.1 / +6.5 / +89.0
   * - ``ff`` at 85 C and 1.08 V
     - +35.0 / +3.1 / -101.1
     - +20.1 / +26.1 / +80.5
   * - ``ff`` with ``wcs`` passives, 1.2 V, 27 C
     - +4.9 / -23.6 / -126.1
     - +1.0 / +9.7 / +77.8
   * - ``ss`` with ``bcs`` passives, 1.2 V, 27 C
     - +12.3 / -30.5 / -146.9
     - -0.1 / +5.6 / +84.4

At ``slow`` with 0.85 V the 630 mVpp crest reaches 1.007 V at the pins and
PK stands at 0.950 V at the end of the hold, still charging: the capture is
slew-limited (``failure_det_loop_speed.rst``), and the headroom case itself is
not reached within the bench. At ``slow_cold`` with 0.75 V the trough
reaches 0.593 V and TR stops at 0.620 V. Every crossing misses the capture
rows for the reasons in ``failure_det_loop_speed.rst`` and
``failure_det_hold_trough.rst``; the 40 mVpp overreads at ``slow_cold`` and
hot come from the trough faults described there.
