VGA stage-1 distortion at ff and 85 C
=====================================

At the gain that regulates a 630 mVpp input, stage 1 rests on its floor resistor
(-10.3 dB at ff, 85 C) and stage 2 supplies the rest. Each stage-1 pair source then
follows its gate with about 128 mV peak, and each stage-1 output swings 48 mV peak
about a common mode that the cell's loop holds a fixed step above VCM0.

Failure
-------

``signoff sim signoff/harlev.toml thd --corner fast --at temp=85`` (extracted stages)
gives -30.66 dBc at the 630 mVpp gain, at VCTRL 0.298 V, and ``--at vdd=1.08 --at
temp=85`` gives -28.53 dBc, at VCTRL 0.352 V, against -34 dBc in the specification.
The same bench gives -39.91 dBc at ``fast`` (-40 C) and -42.63 dBc at typ.

Cause
-----

The first suspect was the first degeneration switch (gate G4, 280 mV above VCTRL),
whose gate sits only 1.4 mV above its source at rest at ff, 1.32 V, 85 C. A scratch
copy of the ``thd`` deck (schematic, kit models and options of ``signoff sim``, VCTRL
held at the regulating value) reads each switch's current through a 0 V source, the
crest device's voltages, and the THD of stage 1's own output (M1P - M1N). Turning
switches off is done in the four main units only, so that VCTRL stays where the
auxiliary chain puts it.

===============================================  ===============  ==============
Case, ff, 1.32 V, 85 C, VCTRL 0.298 V            stage-1 output   VGA output
===============================================  ===============  ==============
cells as they were                               -34.3 dBc        -32.3 dBc
G4 switches off                                  -34.5            -32.5
G4 and G3 switches off                           -34.4            -32.5
stage-1 output step 34 mV higher                 -41.3            -39.3 *
===============================================  ===============  ==============

\* at 321 mVpp, since stage 2's gain falls with its input common mode at a fixed VCTRL.

The switches are not the cause at 1.32 V. The G4 switch carries 23.7 nA at its peak,
1.9% of the floor's 895 nA, and only 0.66% of the floor current in harmonics (G3 switch
0.20%). The crest device is the cause. At the top of each half cycle its VDS falls
from 258 mV to 84 mV and its drain sits 177 mV below its gate, against a threshold of
183 mV (operating point, body effect included, gm/ID 17.5 at 13.5 uA). It leaves
saturation and compresses both half cycles, so stage 1's output carries 3rd and 5th
harmonics of -35.0 and -42.7 dBc. At ``fast`` (-40 C) the same device keeps 129 mV
against a threshold of 259 mV and stage 1's output reads -60.9 dBc, and at typ 134 mV
against 257 mV and -55.6 dBc. Hot, fast devices have the lowest threshold and the
highest pair sources.

At 1.08 V stage 2 has about 1.8 dB less gain (``stage --corner fast --at temp=85 --at
vdd=1.08``), so VCTRL regulates 54 mV higher and G4 sits 54 mV above its source. Both
causes act there: the crest device keeps 80 mV, and the G4 and G3 switches carry 1.41%
and 0.51% of the floor current in harmonics. Turning the G4 switches off moves stage 1's
output from -32.6 to -33.6 dBc, and a 37 mV higher output step moves it to -37.6 dBc.

Stage 2 adds no distortion of its own here. Fed a clean tone at stage 1's output level
and common mode (scratch deck, schematic), it reads -61.4 dBc at 1.32 V and -50.1 dBc
at 1.08 V. Its gain rises with frequency at this setting and lifts stage 1's harmonics
by about 2 dB.

The output step cannot simply rise. Attempt 1 below raised it by 30 mV at every
supply: at ``slow`` with 0.85 V common mode the sense device and the bleeds run out of
room, the step grows to 85 mV, stage 1's top falls to 8.3 dB and the 630 mVpp figure to
-23.3 dBc. At ff, 85 C and 1.08 V the stage-2 crest device at the 40 mVpp gain loses
23 mV (VDS 145 to 122 mV) and that figure falls from -42.4 to -38.1 dBc.

First fix (commit a25598b)
--------------------------

Each change is made in the four main units and in the auxiliary unit alike.

* Pair 30/1.5 um becomes 21/2.1 um (W/L 20 to 10, area 45 to 44 um2). The sources sit
  40 mV lower at ff, 85 C (0.571 to 0.531 V) and the crest device keeps 119 mV.
* The G1 to G3 taps drop 40 mV (``XRLAD0`` 31.43 to 15.72 um) and G4 drops 50 mV
  (``XRLADT`` 110.02 to 90.37 um, 230 mV), so that each switch keeps its gate against the
  lower sources as before. G4 ends 10 mV further off at 1.08 V.
* The top branch shortens from 5.5 to 4.0 um a side. This returns the top gain that
  the W/L 10 pair gives up (stage 1 at ``slow`` with 0.85 V: 11.22 dB without, 11.76 dB
  with).
* A PMOS (``XMCU``, 4/2 um, gate on VCM0) feeds current through 200 kohm of ``rhigh``
  (``XRCU``) into the sense source of the common-mode amplifier. It conducts once the
  supply exceeds VCM0 by its threshold, and raises the output step by 27 mV at ff,
  1.32 V, 85 C, 16 mV at ``fast``, 6 mV at typ, 5 mV at ff, 1.08 V, 85 C and 1 mV at
  ``slow`` (``stage`` common-mode figures).

Attempts
--------

Figures are from ``signoff sim signoff/harlev.toml thd`` (schematic, ``--schematic``) in
a scratch copy of the project holding the changed cell, in dBc at 630 / 400 / 250 / 40
mVpp, unless marked. "ff85" is ``--corner fast --at temp=85``, "ff85 1.08" adds ``--at
vdd=1.08``, "slow 0.85" is ``--corner slow --at vcm=0.85``.

===  ==============================  ==========  ==================================
No.  Change                          Case        Figures
===  ==============================  ==========  ==================================
0    cells as they were              ff85        -32.25 / -41.45 / -45.17 / -49.67
                                     ff85 1.08   -30.63 / -37.33 / -47.58 / -42.44
                                     slow 0.85   -34.85 / -37.66 / -52.57 / -39.27
1    output step +30 mV (``XRC0``    ff85        -36.60 / -40.68 / -49.61 / -43.22
     60 to 131 kohm)                 ff85 1.08   -32.69 / -37.72 / -48.69 / -38.12
                                     slow 0.85   -23.30 / -28.31 / -32.84 / -45.28
2    pair 21/2.1 um alone            ff85        -33.7 at 630 mVpp (scratch ``thd``
                                                 deck at the regulating VCTRL;
                                                 stage 1's own output -35.4)
                                     ff85 1.08   -31.1 (same deck; stage 1 -32.3)
3    pair 21/2.1 um, top branch      ff85        -35.52 / -42.94 / -41.61 / -49.53
     4 um, G4 210 mV, G1 to G3       ff85 1.08   -33.23 / -36.42 / -41.90 / -42.37
     taps 40 mV lower                slow 0.85   -36.14 / -35.40 / -43.68 / -39.22
4    supply step, 300 kohm           ff85        -35.61 / -40.69 / -48.25 / -44.80
                                     ff85 1.08   -31.21 / -37.32 / -47.98 / -41.87
                                     fast        -41.25 / -48.47 / -42.29 / -74.14
5    supply step, 200 kohm           ff85        -36.44 / -40.59 / -49.68 / -43.06
                                     fast        -41.12 / -47.74 / -41.65 / -73.77
6    attempts 3 and 5 with G4 at     ff85        -38.70 / -40.28 / -46.28 / -42.97
     230 mV (final)                  ff85 1.08   -33.33 / -36.34 / -43.95 / -41.69
                                     slow 0.85   -34.95 / -36.01 / -45.72 / -39.23
===  ==============================  ==========  ==================================

Attempt 1's stage-1 top at ``slow`` with 0.85 V is 8.32 dB (``stage``, schematic).
Attempt 2's stage-1 top is 12.26 dB at ``slow`` and 11.22 dB at ``slow`` with 0.85 V.
Attempts 1 and 4 show the cost of a higher step: stage 2's gain falls with its input
common mode, VCTRL regulates about as much higher (23 and 18 mV at ff85), and the
first switches move that much closer to on.

Results of the first fix
------------------------

Extracted stages, ``signoff sim signoff/harlev.toml BENCH --corner CORNER`` with the
``--at`` settings named above, THD in dBc at 630 / 400 / 250 / 40 mVpp:

===========  ==================================  ==================================
Case         ``thd`` before                      ``thd`` after
===========  ==================================  ==================================
typ          -42.63 / -48.89 / -41.88 / -72.27   -42.61 / -49.71 / -41.74 / -72.87
slow         -42.72 / -38.86 / -42.45 / -47.20   -43.79 / -38.88 / -40.77 / -47.05
slow_cold    -38.53 / -49.48 / -42.98 / -64.80   -38.83 / -50.80 / -45.74 / -66.97
fast         -39.91 / -49.00 / -44.55 / -71.80   -39.51 / -48.25 / -44.19 / -66.66
ff85         -30.66 / -39.82 / -43.73 / -49.71   -35.87 / -38.07 / -42.72 / -43.01
ff85 1.08    -28.53 / -35.49 / -43.32 / -42.48   -31.13 / -34.96 / -41.25 / -41.73
slow 0.85    -35.73 / -36.45 / -44.00 / -39.44   -36.09 / -35.22 / -41.99 / -39.40
===========  ==================================  ==================================

The span of each stage in dB (``stage``) and the bandwidth in MHz (``bw``), from the same
runs:

===========  ==================  ==================  ==================  ==================  ============
Case         stage 1 before      stage 1 after       stage 2 before      stage 2 after       ``bw``
===========  ==================  ==================  ==================  ==================  ============
typ          -9.47 to 14.11      -9.42 to 14.09      -5.57 to 13.78      -5.71 to 13.76      25.04, 25.84
slow         -10.10 to 12.81     -10.04 to 12.81     -5.52 to 12.78      -5.56 to 12.77      22.73, 23.09
slow_cold    -8.85 to 15.08      -8.82 to 15.13      -5.78 to 15.05      -5.78 to 15.05      24.36, 25.54
fast         -8.98 to 15.29      -8.95 to 15.31      -5.70 to 14.88      -5.91 to 14.84      28.64, 30.14
ff85         -10.30 to 12.95     -10.24 to 12.85     -5.59 to 12.54      -6.27 to 12.46      27.37, 27.88
ff85 1.08    -10.71 to 12.33     -10.67 to 12.23     -6.62 to 12.17      -6.71 to 12.15      27.61, 28.03
slow 0.85    -11.32 to 11.70     -11.26 to 11.76     -6.92 to 12.44      -6.93 to 12.44      not run
===========  ==================  ==================  ==================  ==================  ============

``signoff run signoff/vga_stage1.toml`` passes with the changed cell: DRC clean, LVS
matched, the planted layout fault caught, and the extracted stage 1 tops at 12.81 dB at
``slow`` (14.09 typ, 15.13 ``slow_cold``, 15.31 ``fast``). On the extracted stages
``noise --corner typ`` gives 27.42 nV/rtHz (27.82 before), ``mismatch`` -1.86 to
+0.78 dB over 10 samples (-1.97 to +0.57 in the datasheet, CI run of 9094a94), ``pd`` 0.570 uA at ``fast`` and 85 C,
``agc`` 401.2 mVpp at typ and 376.0 mVpp at ``fast``, ``steps --corner typ`` 1 us and
500 ns, and ``envelope --corner fast`` -0.92 to +0.26 dB with -51.9 and -38.8 dBc.

The figures that moved the wrong way are small: at ``slow`` with 0.85 V the 40 mVpp
figure is 0.04 dB worse (-39.44 to -39.40 dBc), and the highest slope of the gain law,
at the top of the regulating range, is 10 to 19% steeper, because the top switch sees the
lower sources and the top branch is shorter. Over the regulating range (both stages
together from -3.9 to +20 dB, in dB/V, from the ``stage`` runs above) the highest over
the lowest slope is 3.11 at typ, 3.10 at ``slow``, 3.57 at ``slow_cold`` and 2.74 at
``fast``, against 2.64, 2.80, 2.91 and 2.32 before.

Second fix, at 1.08 V (commit fe83844)
--------------------------------------

After the first fix, ff, 85 C and 1.08 V read -31.13 dBc at the 630 mVpp gain (extracted
stages). A higher stage-1 step alone cannot mend it. A step scan there (attempt 8) peaks
at -33.5 dBc near +15 mV, because a higher step lowers stage 2's gain, VCTRL regulates
about 1.3 mV higher per mV of step, and stage 1's first switches turn on. With VCTRL
held at 0.354 V, +35 mV of step gives stage 1 alone -37.7 dBc, but at the 0.400 V where
the loop then regulates it gives -31.4 dBc (scratch deck, schematic).

The lever is stage 2's gate ladder. Its PMOS string sources (``XMLS``, ``XMLT``, 4/2 um
from the 2/2 diode ``XMLD``) lose current at 1.08 V and low VCTRL, so the taps sag: at
VCTRL 0.35 V stage 2's G0 sits 28 mV lower at 1.08 V than at 1.32 V, and VCTRL regulates
35 to 55 mV higher at 1.08 V. Once VCTRL regulates lower, a step that rises only at low
VCTRL helps again.

The change, main and auxiliary units alike (the auxiliary outputs' common mode follows
the shared bleed gate):

* Stage 2: ``XMLD`` becomes 16/2 um and ``XMLS`` and ``XMLT`` 32/2 um, the same ratios,
  so that the string sources stay saturated to 0.1 V of VSD. The G4 string had relied on
  ``XMLT``'s compression at VCTRL 0: with a stiff source and 301 um, G4 sat 65 mV higher
  at ``slow`` (0.833 against 0.768 V) and stage 2's floor rose to -3.82 dB, against -4 dB.
  ``XRLADT`` shortens to 258 um (670 mV), which keeps the floor down to 0.75 V common
  mode at ``slow`` (commit 28f5fa3; 277.5 um in fe83844 held it at 0.80 V only). ``XMSB``
  becomes 20.9/2 um, which keeps the sink current where it was (22 um gave 5.4% more and
  moved the 40 mVpp figure at ``slow`` with 0.85 V).
* Stage 1: ``XRCU`` and the 4/2 ``XMCU`` become three PMOS in series from VDDA into the
  sense source SA: ``XMCL`` (1/2, gate LPB) caps the current at 1.4 to 1.5 uA at 1.32 V, ``XMCU`` (48/2,
  gate VCM0) conducts once VDDA - VCM0 passes its threshold, and ``XMCV`` (1/4, gate
  VCTRL) passes it only while VCTRL sits low. At the 630 mVpp gain the step rises 15 mV
  at ff, 85 C (1.08 and 1.32 V) and 3 mV at ``slow`` with 0.85 V.

Attempts, schematic unless marked, dBc at 630 / 400 / 250 / 40 mVpp:

===  ====================================  ==========  ==================================
No.  Change                                Case        Figures
===  ====================================  ==========  ==================================
7    VCTRL-gated step alone (``XMCL``,     ff85 1.08   -33.73 / -36.05 / -44.80 / -41.86
     48/2 ``XMCU``, ``XMCV``)              slow 0.85   -33.50 / -35.32 / -44.77 / -39.22
8    uniform step at ff85 1.08, ``XRC0``   ff85 1.08   630 mVpp: -33.53 (+15 mV), -31.80
     96, 132, 168 kohm                                 (+30 mV), -29.02 (+45 mV)
9    stage-2 string sources 4 times        ff85 1.08   -34.85 / -39.19 / -44.98 / -41.23;
     wider, stage 1 as it was                          extracted -32.29 / -36.52 / -41.35
                                                       / -41.28
10   attempts 7 and 9                      ff85 1.08   extracted -33.46 / -35.61 / -41.31
                                                       / -41.43
11   attempt 7, sources 8 times wider      ff85 1.08   extracted -34.12 / -36.13 / -41.22
                                                       / -41.33; stage 2's floor at
                                                       ``slow`` -3.82 dB
12   attempt 11 with a 1.5/2 ceiling and   ff85 0.75   extracted -33.64 at 630 mVpp,
     64/2 ``XMCU``                                     rejected
13   attempt 11, ``XRLADT`` 277.5 um       slow        stage 2's floor -5.34 dB
14   attempt 13, ``XMSB`` 20.9 um          all         the table below
15   attempt 14, ``XRLADT`` 258 um         slow 0.75   extracted: stage 2's floor -4.82 dB
     (670 mV, kept)                                    (-3.64 with attempt 14, schematic)
===  ====================================  ==========  ==================================

"ff85 0.75" is ``--corner fast --at temp=85 --at vcm=0.75``. Extracted figures here read
2 to 3.7 dB worse than the schematic at ff85 1.08, so the margin work used extracted runs.

Results of the second fix, extracted stages, ``signoff sim signoff/harlev.toml thd`` and
``stage`` at each case alone, with the cells of a25598b and of fe83844. Attempt 15 moves
none of the ``thd`` figures by more than 0.12 dB (slow_cold at 630 mVpp, -40.82 dBc) and
only the floor of stage 2: -6.26 dB at ``slow``, -6.38 at typ, -4.82 at ``slow`` with
0.75 V.

===========  ==================================  ==================================
Case         ``thd``, a25598b                    ``thd``, fe83844
===========  ==================================  ==================================
typ          -42.61 / -49.71 / -41.74 / -72.87   -46.44 / -54.33 / -42.76 / -73.59
slow         -43.79 / -38.88 / -40.77 / -47.05   -47.69 / -42.19 / -40.79 / -47.03
slow_cold    -38.83 / -50.80 / -45.74 / -66.97   -40.94 / -55.36 / -54.06 / -67.16
fast         -39.51 / -48.25 / -44.19 / -66.66   -41.94 / -52.80 / -45.18 / -66.59
ff85         -35.87 / -38.07 / -42.72 / -43.01   -36.94 / -38.02 / -41.93 / -44.38
ff85 1.08    -31.13 / -34.96 / -41.25 / -41.73   -34.16 / -36.02 / -41.38 / -41.85
slow 0.85    -36.09 / -35.22 / -41.99 / -39.40   -45.94 / -36.39 / -42.21 / -39.37
ff85 0.75    -35.19 at 630, -40.35 at 40          -35.89 / -37.42 / -40.96 / -42.06
===========  ==================================  ==================================

===========  ==================  ==================
Case         stage 1, fe83844    stage 2, fe83844
===========  ==================  ==================
typ          -9.44 to 14.09      -5.98 to 13.78
slow         -10.10 to 12.81     -5.45 to 12.79
slow_cold    -8.82 to 15.13      -5.77 to 15.06
fast         -8.96 to 15.29      -6.03 to 14.90
ff85         -10.24 to 12.82     -6.41 to 12.54
ff85 1.08    -10.79 to 12.25     -6.73 to 12.19
slow 0.85    -11.42 to 11.78     -6.87 to 12.45
===========  ==================  ==================

In the same cells ``bw --corner slow`` reads 23.09 MHz, ``pd`` at ``fast`` and 85 C 0.578
uA (0.570 before), ``steps`` at ``slow``, ``slow_cold`` and ``fast`` 1 us down and 500 ns
up, and ``agc`` 401.7 mVpp at typ and 376.6 mVpp at ``fast``. ``signoff run
signoff/vga_stage1.toml`` and ``vga_stage2.toml`` pass (DRC, LVS, extraction, the planted
layout fault caught). At ff, 1.08 V, 85 C the 630 mVpp figure is met by 0.16 dB.

What moved the wrong way: ff85 at 250 mVpp by 0.79 dB (-41.93 dBc, 7.9 dB inside its
limit), and the gain law's lowest slope, where the stages hand over between the 630 and
400 mVpp gains. Stage 2 now flattens before stage 1 starts; from ladder probes
(schematic) the lowest slope falls from 35.3 to 33.2 dB/V at typ, 32.6 to 25.4 at
``slow``, 35.5 to 27.0 at ``slow_cold`` and 43.1 to 37.9 at ``fast``, and the gain loop's
lowest crossover with it. The input-referred noise at the 40 mVpp gain grew from 27.42 to
27.56 nV/rtHz at typ and from 33.23 to 33.39 at ``slow_cold`` (CI runs of 86e23d6 and
28f5fa3), a listed miss (``vga_noise``). The stage-2 ladder sets it: ``noise --corner
typ`` with only stage 2 changed reads 27.56, with only stage 1 changed 27.42. The stiff
string sources move stage 2's taps at the VCTRL of the 40 mVpp gain and so, likely, the
share of that gain each stage carries; the split was not measured. This growth is not
mended. ``doc/datasheet.md`` gives the CI run of d44fd36 (the same figures as that of 28f5fa3).

Review
------

Because the output step now rises with the supply instead of sitting a fixed
step from VCM0, the change was read by a reviewer who had no part in it, with
three DC decks (schematic). No fatal or serious fault was shown. Its points:

.. list-table::
   :header-rows: 1

   * - Case
     - Finding
     - Result
   * - ff, 1.32 V, 85 C, 0.75 V common mode
     - XMCU follows VDDA - VCM0, so the step grows to 62 mV and stage 2's
       crest keeps least room at the 40 mVpp gain
     - ``thd --corner fast --at temp=85 --at vcm=0.75`` (extracted):
       -40.35 dBc at the 40 mVpp gain, met by 0.35 dB; -35.19 dBc at 630
   * - ``slow_cold`` gain loop
     - the law's top slope is 19% steeper, which costs phase margin
     - ``stability`` in the CI run of a25598b (extracted stages): gain loop
       47.6 degrees at 40 mVpp, ``slow_cold``, and 52.4 at ``fast``. The
       deck's dynamic gmin stepping then failed at ``slow_cold`` with
       ngspice's default factor of 10, and the transient fallback left the
       detector loops at 1 to 100 nA unsettled in 39 minutes; the deck now
       steps gmin by 3 (``benches/stability.sp``), converges in 12 minutes,
       and its trough loop reads 27.3 to 43.2 degrees there, as at commit
       7e49696 (listed in ``stability``)
   * - offset budget
     - the W/L 10 pair has about 20% less gm at its current, so the
       auxiliary unit's load terms rise about 1.25 times
     - not recomputed; ``offset_budget`` stays listed
   * - power-down
     - XMCU is not gated; with the tails off SA has no DC path
     - 25 nA at ff, 85 C (operating point); ``pd`` 0.570 uA

A second reviewer with no part in the change read fe83844, with DC decks on the
schematic. It found no fatal fault:

.. list-table::
   :header-rows: 1

   * - Point
     - Finding
     - Result
   * - stage 2's floor at ``slow``, 0.75 V
     - -3.64 dB against -4 dB (-3.88 before fe83844); the crossing had not
       been run
     - attempt 15: -4.82 dB (extracted)
   * - gain law
     - monotonic at every case swept; its lowest slope falls 25 to 30% at
       ``slow`` and ``slow_cold``, between the 630 and 250 mVpp gains
     - CI run of 59ff1a2: gain loop 48.8 to 89.6 degrees (47.6 to 88.7
       before), ``steps`` 1 us and 500 ns at every corner
   * - wake
     - stage 2's LPB carries 1.28 pF of gate (0.21 pF before), so its
       taps come up about 0.2 us later after a release
     - CI run of 59ff1a2: ``ready_envelope`` +0.82 dB at ``slow_cold``, as
       before; READY at 2.78 us
   * - power-down, auxiliary unit, CM loop
     - every new path off in power-down (VGA and bias 205 nA at ff, 85 C,
       1.32 V); the auxiliary outputs' common mode tracks the main's; the
       new path adds a doublet near 90 MHz to the stage-1 CM loop
     - no change needed
   * - comments
     - ``XMCV``'s and ``XMCL``'s comments did not state what they do
     - mended in 28f5fa3

The new devices of fe83844 changed every sample's mismatch draw. In the CI run of
59ff1a2, ``envelope_mismatch`` read -2.27 dB at 40 mVpp in sample 4 of 10, against -1.86
dB for the draw before. The detector's stored-amplitude offset sets that figure
(``doc/offset_budget.rst``), and the row is listed as ``envelope_mismatch``.

Whole macro at ff, 1.08 V, 85 C
-------------------------------

The project row ``envelope_thd_low_gain_hot`` runs the whole macro at 630 mVpp, closed
loop, for 4 us (``thd630``, extracted stages, sequencer RTL) at ``fast`` with 1.08 V
and 85 C, and reads -30.86 dBc against -34 dBc. The ``thd`` bench drives the main VGA
alone from the 500 ohm source at a VCTRL that the error amplifier sets from fixed
auxiliary inputs, and reads -34.15 dBc there. Scratch copies of ``thd630`` (same
corner, circuit of commit 518f9da, not kept) split the difference:

.. list-table::
   :header-rows: 1

   * - Case
     - THD
     - Output
   * - ``thd630`` as built
     - -30.86 dBc
     - +0.33 dB
   * - both detectors fed from an ideal copy of the source, not from INP and INN
     - -31.54 dBc
     - +0.29 dB
   * - the same with the common-mode reference fed from it too
     - -31.38 dBc
     - +0.33 dB
   * - main VGA's VCTRL held at the closed-loop mean, 0.336 V
     - -32.29 dBc
     - +0.28 dB
   * - main VGA's VCTRL held at 0.330 V
     - -32.76 dBc
     - +0.05 dB

At the pins the detectors add 2nd and 3rd harmonics of -72 and -56 dBc to the
differential input (-96 and -82 dBc when the detectors and the common-mode
reference are fed apart). Closed loop, VCTRL
ripples 14.5 mV peak to peak, 5.3 mV at 2 MHz and 2.8 mV at 4 MHz, and the output's 2nd
harmonic is -38.8 dBc against -51.4 dBc at stage 1's output: the ripple modulates the
gain. Its source is the crest capture at 630 mVpp. After each reset the detector
charges its hold node over about four crests, 1 us, because the transconductor's
output bottoms near 0.41 V and the charger gate reaches only 0.5 to 0.8 V at 1.08 V
(``det_capture_630``). The mux, forced to the other detector during each reset, then
passes a stored amplitude that climbs from 285 to 310 mV between resets.

Crest capture attempts
~~~~~~~~~~~~~~~~~~~~~~

The output floor of the crest transconductor is not what limits the capture.
At the second crest after a reset (ff, 1.08 V, 85 C) the crest tail sits at
0.766 V and the fold node at 0.775 V, so the input device on IN has 9 mV
across it and passes 0.57 uA at a 44 mV error: the cascode gate PC holds the
fold nodes 0.25 to 0.31 V under VDDA, and a 0.956 V crest lifts the tail to
the same level. Figures from ``signoff sim signoff/harlev.toml peakdet``
(schematic detector, four sign-off corners and typ and fast at 85 C), a
scratch copy of the detector loops of ``stability``, and ``thd630``:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Why not taken
   * - Output cascode XNC's gate 0.10 to 0.25 V above NC (ideal source)
     - OP rises from 0.41 to 0.54 V; stored amplitude at 630 mVpp one period
       after release -17.8 to -9.6 mV (-21.55 before), but +2.4 to +14.6 mV
       at the end of the hold (-2.77 before)
     - The mirror still sinks 3.47 uA; the floor was not the limit
   * - The crest transconductors' PMOS cascodes on a local gate, a diode at
       the cascodes' density under 130 kohm of ``rppd``, so that the fold
       nodes sit 0.12 to 0.19 V under VDDA (0.8 to 1.4 uA a channel)
     - The capture at 1.08 V completes in two crests; ``thd630`` -33.50 dBc
       and VCTRL ripple 6.42 mV peak to peak (-30.86 dBc and 14.45 mV
       before); largest ``det_capture_630`` 8.79 mV (11.67), crest margins
       up 1 to 14 degrees where they cross
     - ``det_capture_40`` grows from 1.50 to 2.18 dB at worst and
       ``det_hold_40`` from 1.68 to 2.19 dB (slow_cold: the trough starts each
       capture lower once the crest no longer overshoots), ``det_hold_hot``
       from 7.07 to 7.71 mV, and the crest loop at 4 uA loses its crossover
       at ``slow``
   * - The same with 320 um of ``rppd`` (0.15 to 0.23 V under VDDA), screened
       on a detector deck only
     - 630 mVpp at ff, 1.08 V, 85 C -6.65 mV one period after release
     - 40 mVpp at ``slow_cold`` +5.03 mV (about 1.95 dB), as above

Not fixed. Closing the row needs all three parts: the VGA's own margin at this
corner, a crest capture that completes in one crest at 630 mVpp, and a lighter
detector load on the input. The row stays in ``signoff/pending``.
