Envelope error against level, auxiliary against main gain (fixed)
=================================================================

The loop sets VCTRL so that the auxiliary chain's DC gain at the stored
amplitude A puts 200 mV on its output. The main chain shares VCTRL, so the
main output is 400 mVpp only while the main chain's gain at 2 MHz equals
the auxiliary chain's gain at DC. Both chains use the same unit, with the
same floor resistor and degeneration branches between the sources of each
pair.

Failure
-------

In the whole run of commit 7735393 (extracted stages) the envelope error
rose by about 1 dB from the 40 mVpp end to the 630 mVpp end at every
corner: -0.05 to +0.98 dB at typ, -1.06 to +1.27 dB at slow. The +1.27 dB
at 630 mVpp also held ``settle_up`` at 1000 ns at slow.

Cause
-----

You can see the cause without the loop. A scratch deck on the ``thd``
bench's circuit finds each level's
regulating VCTRL from the auxiliary chain's DC sweep, as ``thd`` does, and
then compares the main chain's DC gain at ±A with the auxiliary chain's, and
the main chain's small-signal gain at 2 MHz with its gain at 10 kHz. It ran
with the kit models and options of ``signoff sim`` at typ, on the stages
that ``signoff sim signoff/harlev.toml thd --corner typ`` extracted, and on
the schematics.

=====  =========  =====================  ======================  =====================
Level  VCTRL, V   main / aux at DC, dB   2 MHz / 10 kHz, dB,     same, schematic
mVpp                                     extracted
=====  =========  =====================  ======================  =====================
630    0.2895     0.000                  +0.898                  +0.105
400    0.3775     0.000                  +0.875                  +0.101
250    0.4789     0.000                  +0.649                  +0.066
160    0.5618     0.000                  +0.225                  +0.008
100    0.6452     0.000                  +0.047                  -0.014
63     0.7023     0.000                  -0.011                  -0.021
40     0.7451     0.000                  -0.027                  -0.023
=====  =========  =====================  ======================  =====================

At DC the two chains agree exactly, as they must with capacitance-only
extraction and no mismatch. The main chain gains up to 0.9 dB between
10 kHz and 2 MHz on the extracted stages and only 0.1 dB on the schematics,
almost all of it in stage 1 (+0.90 dB of the +0.90 dB at 630 mVpp). The
``thd`` bench shows the same open-loop error: 444.5, 439.4, 424.8 and
398.7 mVpp at the 630, 400, 250 and 40 mVpp gains (``signoff sim
signoff/harlev.toml thd --corner typ``, commit 72ac918).

At the low-gain end stage 1 rests on its floor, about 318 kohm between the
two sources of a unit. Any capacitance across it, or from either source to
an AC ground, adds jwC to the degeneration's admittance, and with
wRC = 0.48 at 2 MHz the gain rises by 11%. At the high-gain end the
degeneration is a few kohm and the same capacitance does nothing. Removing
groups of extracted capacitors from stage 1 in the same deck (typ,
630 mVpp, stage 1's 2 MHz over 10 kHz gain) finds them:

===================================================================  ============
Capacitors of stage 1                                                 2 MHz gain
===================================================================  ============
all (as extracted)                                                    +0.90 dB
none                                                                  +0.11 dB
only those from degeneration nets to VSS and VDDA                     +0.16 dB
all but those between degeneration nets of one unit                   +0.31 dB
all but those between degeneration nets of different units            +0.84 dB
===================================================================  ============

A degeneration net is a source net or a branch net (the two ends of every
switch), and each lies on the P side (with INP) or the N side. The
couplings between the P-side and N-side nets of one unit bridge the off
switches and the floor: the two terminal tracks of each switch ran side by
side in the channel, 6 to 12 fF each, and adjacent switches faced each
other with opposite sides. Stage 1's main units carried 299 fF of such
opposite-side coupling, and the auxiliary unit 107 fF.

The auxiliary unit's own scaling, its output common mode under a DC
differential, and its loading by the error amplifier play no part: the DC
columns agree to 0.001 dB and the common modes of the two chains to under
0.01 mV.

Attempts
--------

The layout script routes every net on its own Metal3 track in each
channel and Metal4 column. Each attempt below was built with ``make
layout``, passed ``signoff run signoff/vga_stage1.toml`` and
``vga_stage2.toml`` (DRC, LVS, top gain), and ran in the scratch deck on the
extracted netlist at typ. The coupling column is stage 1's main units.

=======================================================  ===========  ===========
Change in ``layout/vga_stage.py`` or the cell            opposite     2 MHz gain
                                                         sides, fF    at 630 mVpp
=======================================================  ===========  ===========
as before                                                299          +0.90 dB
no opposite-side net on the next track or column         175          --
two tracks and columns between opposite sides            151          +0.58 dB
switches faced so that neighbours share a side           140          +0.55 dB
=======================================================  ===========  ===========

The rest is spread: dropping every remaining opposite-side capacitor gives
+0.30 dB, and dropping every capacitor from a degeneration net to another
net +0.31 dB, so no layout rule removes it. Removing all couplings between
degeneration nets costs bandwidth, because at the 40 mVpp gain they bypass
part of the degeneration: ``bw`` in a scratch copy fell from 26.4 to
21.7 MHz at slow_cold and from 23.2 to 22.1 MHz at slow.

The remaining excess is therefore trimmed in the auxiliary unit, whose DC
gain must equal the main units' gain at 2 MHz. The excess grows as the
square of the degeneration resistance, so it lives at the floor. A shorter
auxiliary floor raises the auxiliary gain most at the floor and less as the
branches turn on (figures: main over auxiliary at 2 MHz, typ, scratch deck):

==================================  ======  ======  ======  ======  ======  ======  ======
Auxiliary floor                     630     400     250     160     100     63      40
==================================  ======  ======  ======  ======  ======  ======  ======
5% shorter                          +0.25   +0.25   +0.16   -0.03   -0.08   -0.07   -0.06
8% shorter                          +0.06   +0.07   +0.01   -0.14   -0.15   -0.11   -0.08
8% shorter, first branch 6% longer  +0.07   +0.08   +0.03   -0.08   -0.07   -0.07   -0.05
==================================  ======  ======  ======  ======  ======  ======  ======

The longer first branch takes most of the floor trim back once its switch
is on, where the excess has already fallen. At slow and fast the last row
gives +0.24 to -0.07 dB and -0.05 to -0.12 dB.

Crosstalk into the auxiliary chain
----------------------------------

The first layout rule let an auxiliary P-side net sit beside a main P-side
net and kept it from a main N-side net, so the main signal coupled into the
auxiliary output differentially. With the 8% trim, ``signoff sim
signoff/harlev.toml envelope --corner typ`` held the envelope at -0.09 to
+0.31 dB, but ``envelope_thd_low_gain`` fell to -32.9 dBc. A scratch copy
of that run at 630 mVpp found 9.1 mV of 2 MHz on the auxiliary output and
8.9 mV on VCTRL: the gain moved at the tone's own frequency, which gives a
second harmonic of -33.6 dBc and a DC offset of 7.9 mV at the output. An AC
run of the scratch deck gives the auxiliary output per volt of main input
at 2 MHz:

=========================================  =======  =======  =======
Layout                                     630      250      40
=========================================  =======  =======  =======
as before                                  0.0083   0.0063   0.0009
sides only                                 0.035    0.061    0.017
sides and chains (final)                   0.0016   0.0045   0.0044
=========================================  =======  =======  =======

The final rule keeps a degeneration net off the tracks and columns beside
any net of the other side or of the other chain, so the auxiliary unit's
nets touch none of the main units' nets in the channels.

Fix
---

``layout/vga_stage.py`` keeps two tracks and two columns between
degeneration nets of opposite sides or different chains, and faces
neighbouring switches so that their facing strips share a side. Stage 1's
auxiliary floor ``XRFA`` is 574.77 um (8% under the main units' 624.75 um)
and its first branch ``XRDA0A``, ``XRDA0B`` 352.99 um a side (6% over
333.01 um). Stage 2 keeps its auxiliary unit as drawn. The cells grow from
169.6 x 365.3 to 172.3 x 377.3 um (stage 1) and from 258.2 x 385.2 to
258.2 x 399.0 um (stage 2).

Note that the trim matches the extracted main units. On the schematics,
``--schematic``, the main chain reads about 0.5 dB low at the 630 mVpp gain.

Results
-------

Each figure is from ``signoff sim signoff/harlev.toml BENCH --corner C`` on
commit e285ce7, extracted stages, the rest of the macro schematic.
``envelope``, ``err_db`` per level:

=========  ======  ======  ======  ======  ======  ======  ======  ==============
Corner     40      63      100     160     250     400     630     THD 40 / 630
=========  ======  ======  ======  ======  ======  ======  ======  ==============
typ        -0.07   +0.29   +0.19   +0.14   +0.34   +0.24   +0.02   -43.1 / -40.4
slow       -1.08   -0.09   +0.13   +0.35   +0.37   +0.29   +0.52   -34.4 / -36.6
slow_cold  -0.91   -0.39   +0.24   -0.06   +0.32   +0.14   -0.03   -40.8 / -36.9
fast       -0.76   -0.89   -0.94   -0.73   -0.21   +0.13   -0.18   -44.3 / -38.4
=========  ======  ======  ======  ======  ======  ======  ======  ==============

The table gives each level's worst period. The 40 mVpp point at slow
is the detector's, below.

``thd`` at the regulating VCTRL, output at the 630 / 400 / 250 / 40 mVpp
gains and the four THD figures:

=========  ===============================  ===============================
Corner     out, mVpp                        THD, dBc
=========  ===============================  ===============================
typ        404.4 / 402.7 / 397.6 / 397.7    -42.7 / -49.0 / -41.9 / -72.3
slow       407.1 / 402.4 / 397.7 / 397.7    -42.9 / -38.9 / -42.5 / -47.2
slow_cold  408.7 / 406.8 / 401.6 / 397.0    -38.5 / -49.5 / -43.0 / -64.8
fast       399.3 / 398.0 / 395.4 / 397.5    -40.0 / -49.2 / -44.6 / -71.8
=========  ===============================  ===============================

The other rows that the change could move, same commit and runs:

===============================================  =====================================
Run                                              Figure
===============================================  =====================================
``bw``, typ / slow / slow_cold / fast            25.0 / 22.7 / 24.3 / 28.6 MHz
``stage``, typ / slow / slow_cold / fast         -9.47 to 14.11, -10.10 to 12.81,
                                                 -8.85 to 15.08, -8.98 to 15.29 dB
``steps --corner slow``                          down 1.0 us, up 500 ns (was 1000 ns)
``wake --corner slow``                           -1.55 to +0.53 dB (630 mVpp +0.52 dB,
                                                 was +1.29), READY 2.63 to 2.78 us
``agc --corner typ``                             411.2 mVpp (was 431.1)
``active --corner typ``                          0.570 mA
``pd --corner fast --at temp=85``                0.62 uA
===============================================  =====================================

The common-mode loops ran in a scratch copy of the ``cm*`` sections of
``benches/stability.sp`` (the loop's own core as schematic, the other stage
extracted, the kit models and options of ``signoff sim``): cm1 74.8, 75.6, 67.7 and 79.4
degrees, cm2 82.9, 83.5, 78.8 and 84.8 degrees at typ, slow, slow_cold and
fast. ``wake`` at slow still misses at 40 mVpp for the detector's reason
below; ``steps`` and ``wake`` were not run at the other corners.

Closed-loop distortion at 40 mVpp, slow
---------------------------------------

At slow the 40 mVpp level reads -1.08 dB and -34.4 dBc while the open-loop
``thd`` gives -47.2 dBc there. A scratch copy of the slow ``envelope`` run
that also saves VCTRL and the detector nodes shows why. After the release
the stored amplitude falls from 34 mV through 24 mV to 21.8 mV over the
first refreshes (the 40 mVpp input has A = 20 mV), so at 3.5 to 4.5 us the
output still grows from 354 to 376 mVpp. Over each hold the crest grows by
about 2 mV (10.1 to 12.2 mV above the common mode), and after each reset
the trough starts 9.5 mV below VRST and moves down to about 12 mV. The
stored amplitude therefore steps by up to 4 mV at each refresh. The
refreshes come every 500 ns, the tone's own period, so VCTRL steps
(17 mV peak to peak) modulate the gain at 2 MHz and put the energy at the
second harmonic. The cause is the detector's hold growth at 85 C and its
trough after a reset (``det_hold_hot``, ``det_trough_reset``), not the VGA,
and the VGA cells were not changed for it.
