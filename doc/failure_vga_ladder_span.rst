VGA lowest gain lifted by the ladder
====================================

The switch gates sit above VCTRL: PMOS sources drive the ladder current into VCTRL, so each
tap is VCTRL plus a fixed step and the taps crowd against VDDA at the top of the range. The
error amplifier pulls VCTRL to 0 V in power-down and swings from about 0.1 V in operation.

Failure
-------

With 110 mV steps and the 320 mV gap to G4 on one string, the ladder spanned 0.65 V, 0.72 V
with ``wcs`` resistors. At VCTRL = 0 V the G4 switch of stage 2 was already partly on at
``slow``, where the stage-2 sources sit lowest (about 0.44 V), and the stage never reached its
floor.

=====================================  ==================
Run (schematic, slow)                  gain_min_db
=====================================  ==================
0.65 V span                            -3.62 (stage 2)
0.56 V span, G4 on its own string      -5.31 (stage 2)
=====================================  ==================

Figures are from ``signoff sim signoff/harlev.toml stage --corner slow``.

Fix
---

Keep 80 mV steps (16 kohm at 5 uA) from VCTRL to G3 and put G4 on a second string of
112 kohm, 0.56 V above VCTRL. The G4 switch is then off at VCTRL = 0 V at every corner, and
the lower string no longer shares the compression of the upper one.
