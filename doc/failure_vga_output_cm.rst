VGA stage-1 output common mode at slow_cold
===========================================

Stage 2 is DC-coupled to stage 1, so the stage-1 output common mode, VDDA - I*RL, is the
stage-2 input common mode. At ``slow_cold`` (1.08 V) it must be at least 0.73 V.

Failure
-------

With I*RL = 0.35 V at typ, the ``wcs`` rppd loads raised it to 0.373 V at ``slow_cold`` and
the output common mode fell to 0.707 V.

Fix
---

The stage-1 loads are 32 kohm (I*RL 0.32 V at typ), which gives 0.737 V at ``slow_cold``. To
keep the top gain, the stage-1 pair moved from W/L 50/3 to 75/2 (the same 150 um2 of gate),
raising gm/ID from 21 to 25 at typ. Every degeneration resistor of stage 1 was scaled with
the load, so the lowest gain did not move.

=====================================  ==============  ==================
Run (schematic)                        output CM, V    gain_max_db, slow
=====================================  ==============  ==================
I*RL 0.35 V, pair 50/3                 0.707           12.53 (stage 1)
I*RL 0.32 V, pair 75/2                 0.737           12.92 (stage 1)
=====================================  ==============  ==================

The output common mode is from an operating point at ``slow_cold`` with the input common
mode at 0.75 V, the gains from ``signoff sim signoff/harlev.toml stage --corner slow``.
