VGA stage-1 output common mode at slow_cold (fixed)
===================================================

Stage 2 is DC-coupled to stage 1, so the stage-1 output common mode is the stage-2 input
common mode.

Failure
-------

In the first cut the output common mode was VDDA - I*RL. With I*RL = 0.35 V at typ, the
``wcs`` rppd loads raised it to 0.373 V at ``slow_cold`` and the output common mode fell to
0.707 V, below the 0.73 V that stage 2 needs.

Fix
---

A common-mode loop in each cell sets the bleed sources beside the loads. Stage 1 is held a
fixed step above VCM0, stage 2 at VCM0, whatever the supply and the resistor corner, and
RL is chosen for gain alone. ``signoff sim signoff/harlev.toml stage`` prints the output
common mode against VCM0 over the whole VCTRL range (schematic).
