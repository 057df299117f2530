Trough starts below a 40 mVpp trough after a reset
==================================================

After a reset the trough output TR should start at VRST, which follows VCM0,
so that the next trough of the input pulls it down. At ``slow`` and
``slow_cold`` it started 9.9 and 10.5 mV below VRST, under the trough of a
40 mVpp input (10 mV below VCM0 on each side), and the trough never
captured in one period: the ``peakdet`` capture error at 40 mVpp was
+3.95 mV at ``slow`` and +18.5 mV at ``slow_cold``.

Cause
-----

Two systematic offsets added up.

- The trough buffer, an NMOS pair with a PMOS mirror in unity gain, had its
  input-side drain at VDDA less the mirror's VSG, about 0.6 V at 1.08 V,
  and its output side at 0.8 V. The pair's drain voltages differed by
  0.2 V, which put TR 9.3 mV under the hold node at ``slow``
  (``failure_det_hold_coupling.rst``, last section).
- The VRST follower, the same topology, sat 5.5 mV under VCM0 at ``slow``
  for the same reason.

A narrower feedback device moved the offset at one corner and spoilt the
others (the table in ``failure_det_hold_coupling.rst``), because the drain
mismatch changes with the supply and the corner.

Fix
---

Make both amplifiers symmetric, so that the pair's drains and the mirror's
devices sit at the same voltages at every corner.

- Trough buffer (``harlev_peakdet_buffer_trough``): two stages. The second
  stage, a PMOS at the mirror's current density with an NMOS sink, holds
  the mirror output Y at the diode voltage X, so both pair devices and both
  mirror devices see the same drain voltages. The pair's inputs swap, as the
  second stage inverts. A 0.3 pF Miller capacitor with a 10 kohm zero
  resistor compensates it into the 0.7 pF of TR. It takes 18 uA against
  16 uA before.
- VRST follower (``harlev_cmref_follower``): both pair drains on matched
  PMOS diodes; one PMOS mirror sources OUT, the other feeds a stacked NMOS
  cascode mirror that sinks it, with its input held near OUT, so the two
  PMOS mirror outputs see the same source-drain voltage. Still 5 uA.

Results
-------

``signoff sim signoff/harlev.toml peakdet --corner C``, schematic detector,
each release at a crest and at a zero crossing; TR and VRST offsets at
40 mVpp after the reset (``res_tr_40_mv``, ``vrst_off_40_mv``).

.. list-table::
   :header-rows: 1

   * - Corner
     - TR from VRST, before / after
     - VRST from VCM0, before / after
     - ``det_capture_40``, crest and zero crossing, before / after
   * - typ
     - -1.7 / +0.04 mV
     - -1.06 / -0.36 mV
     - -0.07, +0.84 / -0.36, +1.05 dB
   * - ``slow``
     - -9.9 / -0.03 mV
     - -5.50 / -0.38 mV
     - +1.57, +1.89 / +0.34, +1.50 dB
   * - ``slow_cold``
     - -10.5 / -1.03 mV
     - -5.12 / +0.14 mV
     - +5.72, +5.45 / +1.45, +0.18 dB
   * - ``fast``
     - +4.3 / +0.08 mV
     - not printed / -0.36 mV
     - +0.36, +0.21 / +0.01, +0.42 dB

The reset level is now right at every corner, and the whole macro meets the
envelope and its closed-loop THD at all four corners
(``signoff sim signoff/harlev.toml envelope --corner C``, extracted stages):

.. list-table::
   :header-rows: 1

   * - Corner
     - Envelope, before
     - Envelope, after
     - THD at 40 mVpp, after
   * - typ
     - -0.08 to +0.31 dB
     - -0.13 to +0.28 dB
     - -43.2 dBc
   * - ``slow``
     - -1.13 to +0.49 dB
     - -0.51 to +0.42 dB
     - -41.3 dBc (-34.0 before)
   * - ``slow_cold``
     - -0.90 to +0.30 dB
     - -0.64 to +0.58 dB
     - -54.1 dBc
   * - ``fast``
     - -0.95 to +0.12 dB
     - -0.92 to +0.21 dB
     - -53.5 dBc

Still open
----------

- The one-period capture rows (``det_capture_40``, ``det_capture_160``,
  ``det_capture_630``) still miss by the loop's peaking and slew; at typ a
  crest release now stores 0.8 mV low (-0.36 dB) against 0.15 mV before.
- The trough loop's margin at ``slow_cold`` falls by 1 to 3 degrees with
  the second stage inside it: 27.3, 35.7, 34.9 and 43.2 degrees at 1 nA,
  10 nA, 100 nA and 1 uA, against 28.2, 37.8, 38.0 and 46.8
  (``signoff sim signoff/harlev.toml stability --corner slow_cold``). The
  VRST loop gains: 68.2 to 84.9 degrees against 52.5 to 84.5.
- ``det_hold_hot`` is unchanged (7.07 mV at ``fast`` and 85 C).
- With the second stage, the macro's power-down operating point no longer
  converges at ``slow_cold``; ``agc`` falls back on a transient operating
  point (``failure_pd_operating_point.rst``).
