VGA bandwidth at the 40 mVpp gain
=================================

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

Not fCause
-----

A scratch AC deck on the ``bw`` bench's circuit at ``slow_cold`` (schematic) splits the
response at the interstage nodes: stage 1's output pole sat at 17.2 MHz and stage 2's at
39 MHz. Halving one device at a time on stage 1's output gave 22.6 MHz for the stage-2 pair
width, 19.7 MHz for the stage-1 pair and 19.3 MHz for the stage-1 bleeds. The stage-2 pair
loads stage 1 mostly through its gate overlap times its own gain, so its width counts, not
its area.

Fix
---

Shorten the stage-2 pair and the stage-1 pair, and shrink the stage-1 bleeds. Stage 2's top
branch drops from 5.89 to 4.00 um (about 2.9 kohm) and its floor resistor rises from 314 to
335 um, so the span rows hold with the short pair's gm. Stage-2 bleeds stay 32/4 um for the
crest headroom at ``slow``. Figures are from ``signoff sim signoff/harlev.toml bw --corner
CORNER`` (schematic) unless marked scratch; the ratio is the highest over the lowest
d(ln G)/dVCTRL of the auxiliary chain at typ over the regulating range (G 0.635 to 10), from a
scratch DC sweep, 2.50 on the previous cells.

========================================  =========  =========  ===========  ======
Change (stage-1 pair, stage-1 bleeds,     slow_cold  stage-1    stage-2      slope
stage-2 pair)                             bw_mhz     pole, MHz  pole, MHz    ratio
========================================  =========  =========  ===========  ======
60/3, 32/4, 14/1 (previous)               14.7       17.2       39.0         2.50
40/2, 16/2, 7/0.5, top branch 4 um        23.6       36.0 *     42.0 *       3.95
same, stage-2 pair 10/0.5 (scratch)       21.6       --         --           3.03
same, stage-2 pair 14/0.5 (scratch)       19.1       24.8       --           2.06
30/1.5, 16/2, 12/0.5 (final)              see below  30.0       42.9         2.17
========================================  =========  =========  ===========  ======

The 7/0.5 um stage-2 pair met the bandwidth with margin, but its low gm flattened the gain
law near VCTRL 0.45 V (lowest slope 2.7 /V) and raised the slope ratio, so the final pair is
12/0.5 um and the stage-1 pair gives up area instead. The pole columns come from the same
scratch deck at ``slow_cold``; those marked * predate the top-branch change.

The cost is offset: the stage-1 pair falls from 180 to 45 um2, the stage-1 bleeds from 128 to
32 um2 and the stage-2 pair from 14 to 6 um2 (``failure_vga_offset.rst``).

Final figures, ``signoff sim signoff/harlev.toml bw --corner CORNER`` (schematic):

=========  =======  ===========
Corner     bw_mhz   gain_40_db
=========  =======  ===========
typ        23.2     20.00
slow       22.1     20.14
slow_cold  21.2     20.01
fast       24.7     19.99
=========  =======  ===========

The row holds at every corner. Stage 1's pole (30.0 MHz at ``slow_cold``, 30.6 MHz at ``slow``,
scratch; stage 2 at 42.9 and 43.9 MHz) still
falls short of the 40 MHz per stage in the architecture, and the chain of 21.2 MHz short of
the 24 MHz wanted on the schematic; the next step is more current at lower RL in stage 1.


Sense resistors
---------------

The common-mode fix (``failure_vga_cm_loop.rst``) halves every ``rhigh``
sense resistor of both stages to 400 kohm, which takes half of their end
capacitance off each output, and stage 2's new degeneration
(``failure_vga_low_gain_thd.rst``) leaves the 40 mVpp gain with every
branch on. ``signoff sim signoff/harlev.toml bw --corner CORNER``
(schematic):

=========  =======  ===========
Corner     bw_mhz   gain_40_db
=========  =======  ===========
typ        25.8     20.01
slow       24.5     20.14
slow_cold  23.3     20.01
fast       27.4     19.99
=========  =======  ===========

``slow_cold`` stays 0.7 MHz short of the 24 MHz wanted on the schematic.

Current against bandwidth
-------------------------

The main units draw 90 uA (stage 1, sinks of 11.25 uA) and 110 uA (stage 2,
13.75 uA) against 80 and 90 uA in the architecture. The bleeds must still
source at ``fast`` (1.32 V), so I*RL cannot fall, and a lower sink current
needs a longer load in proportion. Each stage was tried at its budget in a
scratch copy of ``bw`` at ``slow_cold`` (schematic), the other stage as built:

=============================================  ========  =================
Change                                         bw_mhz    stage floor, dB
=============================================  ========  =================
as built                                       23.3      -8.85 (stage 1)
stage 1 at 80 uA: sink bias 2.0 um, loads      21.8      -8.16 (stage 1)
106.09 um (54 kohm)
stage 2 at 90 uA: sink bias 2.25 um, loads     21.5      --
102.06 um (52 kohm)
=============================================  ========  =================

Either step costs about 1.5 MHz, and both together would leave little of
the 20 MHz in the specification, so the cells keep 90 and 110 uA. The
stage-1 step also lifts that stage's floor, which would need a longer floor
resistor.
