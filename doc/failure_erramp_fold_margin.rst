Error amplifier: fold margin and the slow-corner up step
========================================================

The error amplifier's input stage (``cells/harlev_erramp.spice``) folds two
degenerated NMOS pairs, each on a 10 uA tail, into PMOS folding sources.
Each fold node F1 and F2 takes half of each tail at regulation, and the
fold current above that runs through the PMOS cascodes into the NMOS
mirror. That excess is the first stage's standing current and its slew
current in one: once an overdriven pair asks a fold node for more than its
fold gives, the node falls, the pair leaves saturation, and its current
moves to the other side.

The first cut described here gives the folds and the tails one reference and
adds a booster on F1; the second puts a booster on each fold node (see
Boosters on both fold nodes). Every figure is a schematic figure.

Failure
-------

At ``slow_cold``, 3 of 10 mismatch samples settled at a second operating
point: VCTRL at 0.71 to 0.93 V in place of 0.6 V, a DC gain of 24.7 to
27.4 dB in place of 86 to 96 dB, and 11 to 33 mV of offset (samples 2, 4
and 6 of ``erramp`` at ``slow_cold``, 10 samples, run from a copy of the
bench deck under ``build/`` with the sign-off corner header, schematic).
The nominal run read 0.43 mV.

The step row ``settle_up`` read 1000 ns at ``slow`` and ``slow_cold``
(``signoff sim signoff/harlev.toml steps --corner slow_cold`` and
``--corner slow``, schematic), the whole 1 us window, so neither up step
settled.

Cause
-----

The tails were mirrored from PB and the folds from a resistor ratio on the
NB line, and the two drifted apart. From the nominal operating points:

=========  ============  ============  ==============
Corner     Fold current  Tail current  Mirror current
=========  ============  ============  ==============
typ        12.05 uA      11.07 uA      0.98 uA
slow       11.20 uA      10.22 uA      0.97 uA
slow_cold  10.64 uA      10.57 uA      0.07 uA
fast       13.05 uA      11.92 uA      1.13 uA
=========  ============  ============  ==============

With a fold of I_F and a tail of I_T, a pair that starves F1 sends its
current to F2, and F2 is then asked for 2 I_T - I_F. Once I_F falls to
I_T, both fold nodes starve and both cascodes turn off, which is the
second state of the mismatch samples. Short of that, the first stage
slews with 2 (I_F - I_T), 0.14 uA at ``slow_cold``.

The up step shows it. In a copy of the ``steps`` bench under ``build/``
that also saves VCTRL, the auxiliary output and the fold nodes
(``slow_cold``, schematic), the step to 630 mVpp drives the auxiliary
differential to 0.48 V, F1 falls to 0.42 V against 0.40 V on the pair's
source, the mirror gate G1 falls to 0.2 V, and the first stage's output
rises by 25 mV only. VCTRL takes the whole 1 us window to fall from 0.727
to 0.389 V.

Attempts
--------

Every cut below has the tails fed from a replica of the fold reference
(the first remedy), except the first row. Fold/tail and the mirror current
are from nominal operating points; the offset is the sigma over 10
samples at typ; the up step is the envelope of the second 500 ns period
after each of the two up steps at ``slow_cold``. The cuts with the
replica's resistor placed last in the cell keep the mismatch draws of the
other devices, so their samples compare one to one.

=====================  =============  ==================  ========  ===========
Cut                    Fold/tail typ  Mirror typ, cold    Offset    Up step
=====================  =============  ==================  ========  ===========
tails from PB          1.09           0.98, 0.07 uA       2.44 mV   535, 555
fold 13.3 kohm         1.15           1.52, 1.26 uA       2.62 mV   454, 467
fold 12.2 kohm         1.20           2.06, 1.81 uA       2.83 mV   not run
fold 14.3 kohm         1.10           1.06, 0.78 uA       2.47 mV   454, 467
14.3 kohm, booster     1.10           1.06, 0.78 uA       2.47 mV   455, 468
14.9 kohm, booster     1.08           0.83, 0.56 uA       2.40 mV   456, 469
=====================  =============  ==================  ========  ===========

The figures of the first five rows come from copies of the ``erramp`` and
``steps`` decks under ``build/`` with the sign-off corner header and
options (schematic), the last row from the ``signoff sim`` runs in Result.
The offset rises by about 0.4 mV sigma for each uA in the mirror, because
the mirror's current mismatch grows with its current while the pairs'
degenerated Gm stays the same. The folds at 20 uA of the earlier attempt
(3.45 mV) fit the same trend.

A booster on the fold node carries the overdrive instead. It senses the
mirror's current with a copy of the mirror device, and below 0.3 uA it
sources up to about 2 uA into F1. At regulation it leaks 15 pA at typ and
95 pA at ``slow``, and the offsets of the 10 samples at typ moved by under
1 uV. With an open loop and the auxiliary differential forced to +0.5 V
(a copy of the ``erramp`` deck, schematic):

===================  ============  ============  ==============
Case, corner         F1            Pair VDS      Mirror current
===================  ============  ============  ==============
old cut, typ         0.538 V       0.028 V       0 uA
old cut, slow_cold   0.411 V       0.013 V       0 uA
booster, typ         0.831 V       0.200 V       0.28 uA
booster, slow_cold   0.741 V       0.166 V       0.26 uA
===================  ============  ============  ==============

The cut kept then is the last row of the attempts: folds of 14.9 kohm, the
tails fed from the fold reference, the booster on F1.

Result of the replica-fed tails
-------------------------------

=====================================  ===========================================  =========================
Figure                                 Run (schematic)                              Value
=====================================  ===========================================  =========================
offset, 10 samples                     ``erramp --corner typ --samples 10``         -3.72 to +4.20 mV, 2.40 mV sigma
nominal offset, gain                   same, nominal                                0.58 mV, 80.5 dB
gain, 10 samples                       same                                         79.3 to 82.1 dB
erramp_pair_match, 10 samples          same                                         0.9973 to 1.0026
gain, 10 samples                       ``erramp --corner slow_cold --samples 10``   83.7 to 87.1 dB (nominal 85.4)
offset, 10 samples                     same                                         -3.80 to +3.33 mV, 2.22 mV sigma
gain, 10 samples                       ``erramp --corner slow,fast --samples 10``   72.9 to 75.1 dB at slow, 84.5 to 87.4 dB at fast
erramp_linear                          ``erramp`` at typ, slow, slow_cold, fast     0.963, 0.964, 0.978, 0.966
up_settle_ns, down_settle_us           ``steps --corner slow_cold``                 1000 ns, 3 us
up_settle_ns, down_settle_us           ``steps --corner slow``                      1000 ns, 1 us
=====================================  ===========================================  =========================

No sample holds a second operating point at any corner.

The gain loop keeps its margins. The figures come from a copy of the
gain-loop section of ``benches/stability.sp`` under ``build/`` with the
sign-off corner header (schematic VGA stages); the ``slow_cold`` figures
match ``signoff sim signoff/harlev.toml stability --corner slow_cold
--schematic``, whose other loops end that run without a verdict.

=========  ================================  =================================
Corner     Worst margin (level)              Lowest crossover (level)
=========  ================================  =================================
typ        76.6 degrees (630 mVpp)           2.26 MHz (250 mVpp)
slow       95.3 degrees (630 mVpp)           1.97 MHz (160 mVpp)
slow_cold  79.2 degrees (40 mVpp)            2.82 MHz (100 mVpp)
fast       59.9 degrees (400 mVpp)           2.75 MHz (100 mVpp)
=========  ================================  =================================

The folds and tails of the kept cut, from nominal operating points:

=========  ============  ============  ==============
Corner     Fold current  Tail current  Mirror current
=========  ============  ============  ==============
typ        11.22 uA      10.38 uA      0.83 uA
slow       10.42 uA      9.50 uA       0.92 uA
slow_cold  9.81 uA       9.25 uA       0.56 uA
fast       12.18 uA      11.40 uA      0.77 uA
=========  ============  ============  ==============

The run before the change read ``up_settle_ns`` 1000 ns and ``down_settle_us``
3 us at ``slow_cold``, and 1000 ns and 1 us at ``slow``.

The up steps still miss, for another cause: the output at 630 mVpp sits
outside the band once the loop has settled. The envelopes of the
``steps`` runs above, one figure for each 500 ns period:

=========  ======  ===========================  =====================  ===========
Corner     Cut     400 to 630 mVpp at 9.4 us    63 to 630 mVpp         40 mVpp
=========  ======  ===========================  =====================  ===========
slow_cold  before  770, 470, 470, 470           1333, 555              451 to 463
slow_cold  after   765, 468, 468, 468           1313, 469              459 to 463
slow       before  700, 485, 484, 484           1127, 487              397 to 400
slow       after   701, 484, 483, 483           1143, 487              397 to 400
=========  ======  ===========================  =====================  ===========

In the copy of the ``steps`` bench with the kept cell (``slow_cold``,
schematic), VCTRL stays within 0.388 to 0.407 V and the auxiliary
differential within 0.182 to 0.212 V from 500 ns after the step to
630 mVpp, with the detectors' refresh ripple, so the gain loop has settled
within the first period. Over the 630 mVpp level from 9.8 to 11.35 us,
the stored amplitude PK - TR holds 302 to 313 mV for a 313.6 mV input
peak, at most 0.3 dB low, while the output stays at 468 mVpp, 1.37 dB
high. At least 1.0 dB of that error lies between the auxiliary and the
main VGA at the low-gain end of the law, at VCTRL near 0.39 V. It is a
static error at 630 mVpp, and the up step cannot settle inside the band
until the two VGAs track there. At ``slow`` the 630 mVpp level reads 483
to 485 mVpp over 2 us before and after the change; it was not traced
further. Before the change the step from 63 mVpp also slewed at
``slow_cold``, with 555 mVpp in the second period.

The step down at ``slow_cold`` now reaches 433 mVpp in the third period
(298 mVpp before), but the 40 and 63 mVpp levels sit at 452 to 463 mVpp,
above the band, so ``down_settle_us`` still prints its whole window.

Boosters on both fold nodes
---------------------------

F2 had no booster. With the auxiliary differential forced to -0.3 V, F2
fell to 0.33 to 0.41 V and both pairs on it left saturation; the output
moved the right way and no second state followed. The F1 booster, which
senses the mirror's current through a copy of the mirror device, has no
counterpart on F2, because F2 feeds the first stage's output. Its own loop
was also found to oscillate: in an open-loop transient with the auxiliary
differential stepped from 0.2 to 0.5 V (a copy of the ``erramp`` deck under
``build/``, nominal models), F1 swung 0.59 to 0.92 V at about 10 MHz at typ
and 0.46 to 0.84 V at ``slow_cold`` for as long as the overdrive lasted.

Each booster now senses its own cascode's current. Both cascodes share the
gate PC, so a fold node's voltage measures its cascode's current. RS is the
source of a small replica cascode at the regulated current density, and each
booster is an NMOS pair of 1:4 between RS and its fold node on a 0.8 uA tail.
Once a cascode's current falls to a few percent of its regulated value, the
fold node drops below RS, and the narrow side's current, less a 0.3 uA dead
band, runs through a mirror of twelve into the fold node, up to about 6 uA.
The booster holds the starved cascode at a few percent, so the other cascode
carries more and the first stage's output still moves the right way. At
regulation each booster leaks about 0.1 nA, which moves the offset by a few
microvolts.

Attempts, with the auxiliary differential forced open-loop (a copy of the
``erramp`` deck under ``build/``, nominal models); VDS is that of the worse
pair on the starved node:

#. An F2 booster of the same kind that compares F2 with F1 (built-in offset
   of 1:8, 1.2 uA tail, mirror of eight): F2 pairs 0.27 V at -0.3 V, typ.
   F1 rises to 1.06 V once the mirror saturates, so F1 is no measure of the
   cascode's current there. The booster's drive is then bounded only by its
   tail, and it could push more into F2's cascode than the saturated mirror
   sinks, which would turn the output the wrong way. Not kept.
#. Both boosters on the replica, 1:8, 1.2 uA tails, mirrors of eight:
   F2 pairs 0.10 V at -0.3 V, typ, and 51.3 uA of supply at balance.
#. 1:8, 0.8 uA tails, mirrors of twelve: F2 pairs 0.12 V, 50.3 uA.
#. 1:4, 0.8 uA tails, 0.3 uA dead band, mirrors of twelve: F2 pairs
   0.14 V at -0.3 V and 0.23 V at 0 V, typ; kept.

The kept cell (with the 6/2 um cascodes of ``failure_erramp_offset.rst``),
loop open, auxiliary differential against the 0.2 V reference:

=========  ==================  ====================  ====================
Corner     0 V: F2, pair VDS   -0.3 V: F2, pair VDS  +0.5 V: F1, pair VDS
=========  ==================  ====================  ====================
typ        0.80 V, 0.27 V      0.74 V, 0.17 V        0.79 V, 0.15 V
slow       0.65 V, 0.13 V      0.60 V, 0.07 V        0.65 V, 0.06 V
slow_cold  0.70 V, 0.23 V      0.66 V, 0.14 V        0.70 V, 0.11 V
fast       0.96 V, 0.41 V      0.89 V, 0.31 V        0.95 V, 0.29 V
=========  ==================  ====================  ====================

The cell before this change read, at typ and ``slow_cold``: F2 0.50 and
0.41 V with the pairs at 0.04 and 0.02 V (0 V), 0.41 and 0.34 V with the
pairs at 0.02 and 0.01 V (-0.3 V), and F1 0.83 and 0.74 V with the pairs
at 0.20 and 0.17 V (+0.5 V, the oscillating booster). At 0 V, the lowest
auxiliary amplitude, the F2 pairs now keep 0.13 V or more at every corner.
In the same transient as above, from 80 ns after each step to the end of
its level, the kept cell's F1 stays within a 45 mV span and F2 within
31 mV at typ, ``slow`` and ``slow_cold``. At ``fast`` F2 rises from 0.68 to
0.90 V over the first 300 ns. Neither node oscillates.

The gain loop, from a copy of the gain-loop section of
``benches/stability.sp`` under ``build/`` with the sign-off corner header
(schematic error amplifier, extracted VGA stages), before the change and
with the kept cell:

=========  ===============================  ===============================
Corner     Before: worst margin, lowest fc  Kept: worst margin, lowest fc
=========  ===============================  ===============================
typ        74.6 deg (630), 1.93 MHz (400)   70.5 deg (630), 1.82 MHz (400)
slow       89.1 deg (630), 1.24 MHz (630)   86.0 deg (630), 1.16 MHz (630)
slow_cold  75.6 deg (40), 1.89 MHz (400)    64.9 deg (40), 1.84 MHz (400)
fast       66.5 deg (630), 2.79 MHz (100)   61.9 deg (630), 2.61 MHz (100)
=========  ===============================  ===============================

No mismatch sample holds a second operating point: over 10 samples VCTRL
stays within 0.57 to 0.62 V and the gain within 75.6 to 90.8 dB at every
corner (``signoff sim signoff/harlev.toml erramp --corner
typ,slow,slow_cold,fast --samples 10``), and within 0.58 to 0.62 V and
86.4 to 90.2 dB at the ``slow_cold`` crossing with 0.75 V common mode
(``--corner slow_cold --at cm=0.75 --samples 10``).

With the kept cell the whole macro at typ reads 429.6 mVpp in ``agc``
(``signoff sim signoff/harlev.toml agc --corner typ``; 431.1 mVpp before)
and -0.06 to +0.96 dB over the seven levels in ``envelope`` (``signoff sim
signoff/harlev.toml envelope --corner typ``), with a closed-loop THD of
-43.0 dBc at 40 mVpp and -40.7 dBc at 630 mVpp. Both runs take the
extracted VGA stages and every other block as its schematic.

Open
----

#. At ``slow`` (1.08 V, 85 C) with the auxiliary differential forced to
   -0.3 V or +0.5 V, the pairs on the starved node keep only 0.07 and
   0.06 V (0.02 and 0.09 V before the change), because the boosters' tails
   and mirrors deliver about 3 and 1 uA there. At 0 V, the lowest
   auxiliary amplitude, they keep 0.13 V.
#. The +0.5 V case on F1 keeps less than the old, oscillating booster did
   (0.15 against 0.20 V at typ).
