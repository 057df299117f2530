VGA distortion at the 630 mVpp gain (open)
==========================================

At the gain that regulates a 630 mVpp input, stage 1 rests on its floor resistor with every
switch off, and stage 2 supplies the rest, about +5 dB. Stage 2 then has 112 mV peak
differential at its input, and nearly all of it appears across its degeneration, where the
G2 to G4 switches are still turning on. A switch that is only partly on changes its
conductance over the cycle, so the current in the degeneration, and with it the output,
carries odd harmonics. At ``slow`` with 0.85 V common mode the weak-inversion bleeds add
their own compression at the top of the swing (``failure_vga_crest_headroom.rst``).

Attempts
--------

Figures are ngspice ``fourier`` of ``signoff sim signoff/harlev.toml thd``, schematic, in dBc
at 630, 400, 250 and 40 mVpp.

===============================================  ========  ======================================
Change                                           Corner    630 / 400 / 250 / 40
===============================================  ========  ======================================
stage-2 taps 0.15 V above stage 1's, stage-1      typ       -26.8 / -29.3 / -36.4 / -64.9
G4 0.40 V above VCTRL
stage-2 taps 0.30 V up                            typ       -28.0 / -37.1 / -49.1 / -65.7
stage-2 taps 0.38 V up, stage-1 G4 0.28 V up,     typ       -34.2 / -41.8 / -41.7 / -65.9
stage-1 step 32 kohm (about 47 mV)
same ladder                                       slow,     -22.2 / -28.6 / -34.4 / -44.0
                                                  0.85 V
stage-1 step 20 kohm (about 32 mV at typ)         slow,     -26.2 / -33.7 / -44.8 / -39.8
                                                  0.85 V
same (final)                                      typ       -35.1 / -45.1 / -42.4 / -67.3
same (final)                                      fast      -33.0 / -42.6 / -46.9 / -87.6
same (final)                                      slow      -31.1 / -37.6 / -46.1 / -45.8
same (final)                                      slow_cold -30.9 / -36.5 / -39.2 / -64.7
===============================================  ========  ======================================

The first three rows moved stage 2's gain law to lower VCTRL, so that stage 1 stays on its
floor at the 630 mVpp gain. The last rows lowered stage 1's output step to give the
stage-1 bleeds and the stage-2 crest device more room at 1.08 V.

Fix
---

Not fixed. Stage 2 needs a flat part of its law at about +5 dB, where its first branches
are fully on and the next is still well below threshold, as the first cut had for stage 1,
or more and finer segments so that no switch in transition carries more than a few percent
of the degeneration current at that gain.
