VGA bandwidth at the 40 mVpp gain (open)
========================================

The main VGA has one pole at each stage output: the four main loads in parallel against
the drains of the pairs and bleeds, the ``rhigh`` sense resistors, the next stage's gates and
wiring, and 250 fF at stage 2.

Failure
-------

``signoff sim signoff/harlev.toml bw --corner slow_cold`` (schematic) gives 14.7 MHz at
+20.0 dB, against 20 MHz in the specification and 24 MHz wanted on the schematic. The
loads (48 and 42.5 kohm a unit) are set by the bleed range at ``fast``: I*RL must cover
VDDA less the output common mode at 1.32 V, so RL cannot fall without more current.

=====================================  ==============
Run (schematic, slow_cold)             bw_mhz
=====================================  ==============
bleeds 32/4 um (final)                 14.7
bleeds 16/2 um                         15.8
=====================================  ==============

Fix
---

Not fixed. The smaller bleeds gained only 1.1 MHz and cost offset and headroom, so they
were not kept. The next step is more current in both stages at lower RL (each stage's
output pole must reach 40 MHz at ``slow``), or shorter and narrower devices on the outputs.
