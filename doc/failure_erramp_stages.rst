Error amplifier: input stage, offset and ladder current
=======================================================

The error amplifier (``cells/harlev_erramp.spice``) failed three times in its
first bench runs (``benches/erramp.sp`` at typ, schematic). The early runs'
figures were not kept; the figures below are from the fixed cell.

Input pair in triode
--------------------

Failure: the first cut loaded the differential-difference pairs with a PMOS
mirror. With the auxiliary outputs near 0.8 V and the reference pins near
0.8 V, the mirror's diode set the pair drains so low that the pairs left
saturation, and the gain collapsed.

Fix: a folded-cascode input stage. PMOS fold sources hold the pair drains
near VDDA - 0.15 V, and the cascoded NMOS mirror sits below the fold, so the
pairs keep their drain-source voltage at any input common mode of the loop.

Systematic offset of the second stage
-------------------------------------

Failure: a PMOS common-source second stage rested at a gate voltage that
differed from the first stage's mirror node, so the first stage had to
unbalance to hold the loop, and that showed as an input offset of several
millivolts, well outside the budget.

Fix: an NMOS second stage built from replicas of the mirror device, so that
the first-stage output rests at the mirror's own gate voltage when the
inputs balance.

VGA ladder current on VCTRL
---------------------------

Failure: the two VGAs' gate ladders push about 20 uA into VCTRL. A
four-unit output stage sank only its own PMOS load, so the ladder current
unbalanced the replica and came back as offset.

Fix: eight replica units, 40 uA at balance, sinking the 20 uA load and the
ladders' 20 uA. The degeneration went from 100 kohm to 40 kohm at the same
time, to raise the gain loop's crossover for the settling rows.

Result
------

The ``erramp`` bench at typ now gives an input-referred offset under
0.4 mV and 62 to 66 dB of gain over the VCTRL range; see the results table
in ``README.md`` for the run.

The cell has since been rebuilt with degenerated pairs, each on one tail,
for the 200 mV that each pair holds in regulation. See
``failure_erramp_offset.rst`` and ``failure_erramp_gain_loop.rst`` for its
figures.
