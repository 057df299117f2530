VGA distortion at the 630 mVpp gain (fixed)
===========================================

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
same                                              typ       -35.1 / -45.1 / -42.4 / -67.3
same                                              fast      -33.0 / -42.6 / -46.9 / -87.6
same                                              slow      -31.1 / -37.6 / -46.1 / -45.8
same                                              slow_cold -30.9 / -36.5 / -39.2 / -64.7
stage-1 pair 30/1.5, bleeds 16/2, stage-2 pair    slow_cold -30.1 / -36.7 / -40.0 / -65.5
12/0.5, top branch 4 um, floor 335 um (final)
same (final)                                      slow      -33.2 / -37.4 / -45.6 / -47.1
same (final)                                      typ       -33.5 / -42.3 / -42.4 / -77.0
same (final)                                      fast      -31.6 / -40.2 / -46.7 / -73.0
===============================================  ========  ======================================

The first three rows moved stage 2's gain law to lower VCTRL, so that stage 1 stays on its
floor at the 630 mVpp gain. The last rows lowered stage 1's output step to give the
stage-1 bleeds and the stage-2 crest device more room at 1.08 V.

Cause
-----

A DC sweep of the ``stage`` bench's circuit that reads the voltage across
each switch against the voltage across its branch gives each branch's
on-fraction, and with the branch lengths its share of the degeneration
current (scratch deck, schematic). At the 630 mVpp gain at typ (VCTRL
0.335 V) the top branch of stage 2 carried 38% of the current while its
switch was only 5% on, deep in weak inversion with 69 mV across it. Its
conductance (8 um of ``rppd``, W/L 48) was 42 times the floor's and five times
the floor and the branches below it together, and its large W/L moved its turn-on
below that of the G1 switch, so it conducted before the branch under it.
A weak-inversion switch passes a sinh of its voltage, so the top branch
set the distortion. The same sweep put it at 25% of the current (3% on) at
``slow_cold`` and 22% at ``fast``, the two worst corners.

Fix
---

Stage 2's branches now step by about 2.2 times in conductance from the
floor up (144.5, 67, 31, 14.3 and 6.7 um a side), every switch is 0.5 um
long with W/L times branch length held at about 385, so that each one
turns on alike, and the taps step 100 mV instead of 80 mV, so that the
switch two taps ahead stays off. No device was added or removed. A switch
in its foot then carries a few percent, not a third, of the current.

The attempts below ran a scratch copy of the ``thd`` bench with the kit
models and options of ``signoff sim`` at each corner (schematic), in dBc at
630, 400, 250 and 40 mVpp.

===============================================  ==========  ======================================
Change (stage 2 unless named)                    Corner      630 / 400 / 250 / 40
===============================================  ==========  ======================================
2.2x branches, equal switch product, 80 mV       typ         -40.5 / -54.5 / -51.5 / -77.4
taps, taps as before                             slow        -50.4 / -49.1 / -45.2 / -47.1
                                                 slow_cold   -36.2 / -48.7 / -60.2 / -65.6
                                                 fast        -37.6 / -49.2 / -64.8 / -73.0
same, taps 50 mV lower                           slow_cold   -36.0 / -47.6 / -52.1 / -65.6
                                                 fast        -37.1 / -47.1 / -50.0 / -73.0
taps 50 mV lower, switch widths doubled          slow_cold   -35.6 / -48.6 / -60.6 / -65.6
                                                 fast        -36.7 / -48.6 / -62.3 / -73.0
taps 50 mV lower, 100 mV steps                   typ         -42.8 / -48.5 / -42.1 / -77.2
                                                 slow        -46.1 / -41.0 / -45.4 / -47.1
                                                 slow_cold   -39.5 / -49.8 / -42.8 / -65.6
                                                 fast        -40.2 / -49.4 / -45.2 / -73.0
===============================================  ==========  ======================================

The first row left a dip in the slope of the whole gain law, about 20 dB/V
near the 250 mVpp gain where stage 2 tops out before stage 1 leaves its
floor, against about 43 dB/V before; lower taps close it (34 dB/V or more).
The 100 mV steps keep the lowest slope at 33 dB/V (``slow``) and the ratio of
highest to lowest slope over the regulating range at 2.2 to 2.9. The cells
as built also carry the stage-1 common-mode loop fix
(``failure_vga_cm_loop.rst``), whose 400 kohm sense resistors lower stage 1's
floor by about 0.4 dB. Their figures, ``signoff sim signoff/harlev.toml thd
--corner CORNER`` (schematic):

=========  ======  ======  ======  ======
Corner     630     400     250     40
=========  ======  ======  ======  ======
typ        -44.3   -47.0   -41.1   -73.6
slow       -43.1   -39.1   -45.4   -47.1
slow_cold  -40.8   -50.0   -41.2   -65.4
fast       -41.9   -49.3   -42.4   -75.4
=========  ======  ======  ======  ======

Crossings
---------

``signoff sim signoff/harlev.toml thd --corner slow --at vcm=0.85`` and
``--corner slow_cold --at vcm=0.75`` (schematic) give the figures below; the
cells before ran in a scratch copy of the same bench.

======================================  ===============================
Case                                    630 / 400 / 250 / 40
======================================  ===============================
``slow``, 0.85 V                        -33.4 / -37.4 / -51.7 / -39.4
``slow_cold``, 0.75 V                   -40.1 / -51.2 / -46.2 / -79.3
``slow``, 0.85 V, cells before          -26.8 / -34.4 / -46.9 / -40.0
``slow_cold``, 0.75 V, cells before     -30.9 / -38.9 / -45.7 / -81.1
======================================  ===============================

At ``slow`` with 0.85 V, 630 and 40 mVpp miss by 0.6 dB. The first is
6.6 dB better than with the cells before, the second 0.6 dB worse. Stage 1's
output common mode sits 35 mV above 0.85 V at 1.08 V, and its gain is
1.3 dB lower over the whole law, floor included, with a top of 11.6 dB
(``stage --corner slow --at vcm=0.85``; 11.4 dB with the cells before,
scratch). The 630 mVpp gain moves to VCTRL 0.459 V, where
stage 1's first switch starts to conduct with 300 mV across its
degeneration, and stage 1's own output carries 1.9% of distortion.
Stage-1 bleeds of 24/2 um, at two thirds of the density, were tried in a
scratch copy: stage 1's top at 0.85 V rose only to 11.75 dB, the 630 and
40 mVpp figures fell to -31.6 and -39.2 dBc, and ``bw`` at ``slow_cold``
fell to 22.6 MHz, so bleed density is not the main cause, and the bleeds stay 16/2 um. At
40 mVpp the stage-2 bleeds keep, by hand, about four thermal voltages at
the top of the swing (``failure_vga_crest_headroom.rst``). The case is listed in ``signoff/pending``.
