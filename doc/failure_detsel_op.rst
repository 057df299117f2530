Detector selection bench fell back to a transient operating point
=================================================================

Failure
-------

In the whole run of ``.ci/run`` (schematic, typ), signoff noted that the
``detsel`` operating point converged only by ngspice's transient fallback:
gmin stepping and source stepping both failed, so a latch or a
high-impedance node could start anywhere.

Cause
-----

The bench drove its 10 uA bias current into ``harlev_bias`` from time zero,
while PD held the macro powered down. The power-down clamp pulls the IBIAS
diode to VSS, so the current source had no consistent solution with the
clamped, biasless blocks around it. The whole-macro fixture already starts
IBIAS at release, as the receive chain does.

Fix
---

``benches/detsel.sp`` starts IBIAS at release (0.5 us). Dynamic gmin
stepping now converges, and the figures are unchanged:
``signoff sim signoff/harlev.toml detsel --corner typ`` gives a comparator
hysteresis of 3.1466 mV, as before.
