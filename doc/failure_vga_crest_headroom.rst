VGA crest and trough headroom
=============================

Each VGA stage holds its output common mode with a loop that sets the PMOS bleed sources
beside the ``rppd`` loads. Stage 1 sits a fixed step above VCM0 and stage 2 at VCM0, so the
headroom cases below depend on the input common mode and the supply, not on the load
current. You work them by hand before sizing, with the kit's threshold of about 0.27 V at
``slow`` and 0.36 V at ``slow_cold`` (pair source bias included). An NMOS pair device
stays saturated while its drain is no more than about 0.22 V below its gate.

Hand figures
------------

630 mVpp (157.5 mV peak a side), stage 1 at its lowest gain (about -8 dB, 63 mV peak a side
at its output) and stage 2 at about +5 dB (100 mV peak a side at its output).

======================================  ======================  ==========================
Case                                    Hand figure             Margin
======================================  ======================  ==========================
stage-1 crest, ``slow``, 0.85 V         gate 1.0075 V, drain    0.18 V below the gate
                                        0.89 - 0.063 = 0.827 V  (0.22 V allowed)
stage-1 bleed at the top, same case     1.08 - 0.953 = 0.127 V  weak inversion, about 4 UT
stage-2 crest, ``slow``, 0.85 V         gate 0.953 V, drain     0.20 V below the gate
                                        0.85 - 0.10 = 0.75 V
stage-2 bleed at the top, same case     1.08 - 0.95 = 0.13 V    about 4 UT
stage-1 trough, ``slow_cold``, 0.75 V   gate 0.5925 V, source   sink VDS 0.20 V less
                                        about 0.20 V            2 mV of footer
stage-2 trough, ``slow_cold``, 0.75 V   gate 0.727 V, source    sink VDS about 0.33 V
                                        about 0.33 V
======================================  ======================  ==========================

Every case holds on paper, but the two bleed cases keep only about four thermal voltages at
85 C. A weak-inversion bleed then loses about 2% of its current at the top of the swing,
which is several percent of the signal current, so the bleeds set the distortion at the
0.85 V crossing.

Schematic check
---------------

The same cases in a transient of the main VGA at the regulating VCTRL for 630 mVpp (a
scratch deck on the ``thd`` bench's circuit, schematic), worst values over one period:

======================================  ==================================================
Case                                    Simulated
======================================  ==================================================
``slow``, 0.85 V, VCTRL 0.508 V         stage-1 output common mode 0.891 V, stage 2 0.845 V
stage-1 crest device                    VDS 0.132 V, drain 0.172 V below the gate
stage-2 crest device                    VDS 0.175 V, drain 0.199 V below the gate
stage-1 and stage-2 bleeds              VSD 0.143 V and 0.147 V at the top
``slow_cold``, 0.75 V, VCTRL 0.340 V    stage-1 sink VDS 0.281 V, stage-2 sink 0.341 V,
                                        footer drop 1.5 mV
======================================  ==================================================

Every device stays saturated at the crest and every sink keeps more than 100 mV at the
trough. The distortion that remains at 0.85 V is in ``failure_vga_low_gain_thd.rst``.

The transient figures above were taken before the stage-2 degeneration
and sense-resistor changes (``failure_vga_low_gain_thd.rst``,
``failure_vga_cm_loop.rst``) and were not run again; the ``thd`` crossings
in ``failure_vga_low_gain_thd.rst`` are from the cells as built.
