VGA gain split between stages at fast (open)
============================================

Both stages take their switch gates from VCTRL, but the switches sit at their own pair's
source common mode. For stage 1 that is the input common mode (0.80 V) less VGS. For stage 2
it is the stage-1 output common mode (VDDA - 0.32 V) less VGS, so it follows the supply.

Failure
-------

At ``fast`` (1.32 V) the stage-2 sources sit 0.17 V above those of stage 1, and the stage-2
gain law moves right by that much. At the 40 mVpp gain, stage 1 is at +14.9 dB and stage 2 at
+4.9 dB, where its middle switches are turning on with 112 mV peak at its input. The main
VGA gives -37.2 dBc against -40 dBc. At ``slow`` the shift reverses (-0.07 V).

Fix
---

Not fixed. A stage-2 ladder referred to its own source common mode, or a stage-1 output
common mode that does not follow VDDA, would remove the shift. Runs: the ``thd`` deck at
``fast``, schematic, ngspice ``fourier``.
