VGA gain split between stages (fixed)
=====================================

Both stages take their switch gates from VCTRL, and the switches sit at their own pair's
source common mode. In the first cut stage 2's sources followed the stage-1 output common
mode, VDDA - I*RL, so its gain law moved with the supply.

Failure
-------

At ``fast`` (1.32 V) the stage-2 sources sat 0.17 V above those of stage 1 and the stage-2
gain law moved right by that much. At the 40 mVpp gain stage 1 was at +14.9 dB and stage 2
at +4.9 dB, with its middle switches turning on, and the main VGA gave -37.2 dBc against
-40 dBc.

Fix
---

Each stage now has a common-mode loop that sets its bleed sources, so stage 1's output sits
a fixed step above VCM0 at every supply and stage 2's sources follow VCM0. Stage 2's lowest
tap sits 0.30 V above VCTRL and its taps step 100 mV (``failure_vga_low_gain_thd.rst``), so
stage 2 is near its top before stage 1 leaves its floor.
``thd`` at ``fast`` (schematic) is given in the results of the VGA cells.
