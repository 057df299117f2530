Error amplifier: offset above 2 mV sigma
========================================

The error amplifier (``cells/harlev_erramp.spice``) compares AUXP - AUXN with
VREFP - VREFN through two degenerated NMOS pairs, each on one tail with a
30 kohm ``rppd`` leg in each source, folded into PMOS sources and turned
single-ended by a degenerated, cascoded NMOS mirror. Its offset, referred to
the auxiliary output differential, should stay under 2 mV sigma, the error
amplifier's share of the offset budget. The present cut gives 1.49 mV sigma
over 10 samples at typ. Every figure in this note is a schematic figure.

How the shares are found
------------------------

The shares come from a per-device sweep of a copy of the ``erramp`` deck
under ``build/`` with the nominal models of the corner. A 1 mV source in
series with each MOS gate, or a series source of 1% of each resistor's drop,
moves the offset by some amount, and that shift times the device's sigma is
its share. The MOS sigma is the kit's 3.9 mV um (``sg13_lv_nmos``) or
2.2 mV um (``sg13_lv_pmos``) over the root of the gate area. The ``rppd``
sigma is 1.5% over the root of W L plus 1% um of width over the root of L
(W and L in um), which a 60-copy Monte Carlo of the kit cell matched
(0.28% for 0.5/124 um, 0.067% for 3/172 um). Shares add as a root-sum-square,
and the sum tracks the 10-sample figure within 10%.

Failure
-------

The 10-sample mismatch run of the first rebuilt cut (``signoff sim
signoff/harlev.toml erramp --corner typ --samples 10``) gave -3.88 to
+2.86 mV, 2.29 mV sigma. The cut with the tails fed from a replica of the
fold reference (``failure_erramp_fold_margin.rst``) gave -3.72 to +4.20 mV,
2.40 mV sigma, and 2.42 mV from the sweep.

Cause
-----

A linear range of ±250 mV needs about 0.3 V of degeneration (I*R), so the
pair Gm is only about 2I/0.36 V at 200 mV. Every current mismatch in the
fold, the cascodes and the mirror is divided by that Gm, and the pair devices
enter one to one. In the cut with 2.40 mV the four 16 um2 pair devices gave
0.97 mV each (63% of the variance) and the 64 kohm mirror 0.84 and 0.86 mV.
The pair area was held down by the auxiliary VGA's output resistance, since
each 100 fF on AUXP and AUXN cost about 4 degrees of gain-loop phase with
the old VGA.

Attempts
--------

#. Pairs of 36 um2 (12/3 um) with the old VGA: budget about 2.0 mV, but
   209 fF on each AUX pin and a gain-loop margin of 23 degrees at typ.
#. Pairs of 16 um2 with a degenerated fold and a degenerated, cascoded
   mirror: 2.29 mV sigma, gain-loop margin 41.3 degrees at typ.
#. Pairs of 12 um2: 2.9 degrees more margin, about 2.9 mV of offset.
#. Pairs of 36 um2 with the rebuilt VGA and a 1.27 pF Miller capacitor:
   -3.32 to +3.85 mV, 2.03 mV sigma. That cut still had the tails mirrored
   from PB, whose mirror current fell to 0.07 uA at ``slow_cold``, and the
   slow mirror pole halved the ``slow_cold`` crossover to 0.956 MHz
   (``failure_erramp_gain_loop.rst``), so it was not kept.

With the folds and tails on one reference the mirror keeps 0.56 uA at
``slow_cold``, and the larger pairs no longer cost that crossover. The cuts
below start from the 2.40 mV cut. The sweep is at typ; the 10-sample figures
are from ``signoff sim signoff/harlev.toml erramp --corner typ --samples 10``.
Devices added after the tail resistor keep the earlier devices' mismatch
draws, so the samples compare one to one.

.. list-table::
   :header-rows: 1

   * - Cut
     - Sweep
     - 10 samples
     - ``erramp_gm_rel_250`` at ``slow``
   * - before (16 um2 pairs, 64 kohm mirror, 4/1 um cascodes)
     - 2.42 mV
     - -3.72 to +4.20 mV, 2.40 mV
     - 0.964
   * - A: 36 um2 pairs, 3 um legs, 160 kohm mirror, 8/1 um cascodes, 6 um
       fold resistors
     - 1.54 mV
     - with the F2 booster compared against F1: -2.79 to +1.78 mV, 1.42 mV
     - 0.889
   * - A with both boosters on the cascode replica
     - 1.54 mV
     - -2.78 to +1.79 mV, 1.42 mV
     - 0.889 (0.846 to 0.924 over 10 samples)
   * - A with 6/2 um cascodes, kept
     - 1.58 mV
     - -2.86 to +2.00 mV, 1.49 mV
     - 0.959 (0.953 to 0.963)

Cut A lost linear range at ``slow`` (1.08 V, 85 C): its gain fell below 80%
of the 0 mV value at 290 mV, and at 260 mV in the worst sample. The lower
fold nodes of the wider cascodes and the larger pairs' source voltage left
the pair on the 250 mV reference too little drain-source voltage. The
cascode length sets the fold node, so it was scanned in cut A at ``slow``
(``signoff sim signoff/harlev.toml erramp --corner slow --samples 0``):

=================  ====================  ===============  ==========  =============
Cascodes           Gm at 250 mV, slow    Linear to        Gain, slow  Sweep at typ
=================  ====================  ===============  ==========  =============
4/1 um             0.953                 350 mV           76.0 dB     not swept
8/1 um             0.889                 290 mV           79.0 dB     1.54 mV
8/1.5 um           0.933                 320 mV           78.8 dB     1.54 mV
6/1.5 um           0.951                 350 mV           77.4 dB     1.56 mV
6/2 um, kept       0.959                 370 mV           76.8 dB     1.58 mV
4/2 um             0.964                 400 mV           74.5 dB     1.64 mV
=================  ====================  ===============  ==========  =============

Cut A with the 16 um2 pairs read 0.958, and with the 64 kohm mirror 0.891,
so the pairs and the cascodes share the loss and the mirror does not. A
longer cascode lifts the fold node, which leaves the fold source less
drain-source voltage, lowers the gain and raises the mirror's share.

Fix
---

The kept cut has 36 um2 pairs (12/3 um, four fingers), 3 um wide legs,
160 kohm mirror sources, 6/2 um cascodes and 6 um wide fold resistors. The
mirror's share falls as 1/(R + 1/gm) while its 4 um2 gates keep the mirror
pole high, so the degeneration went up rather than the area. Shares of the
kept cut at typ:

==================================  ========  ===========  ==========
Device                              Sigma     Offset/sig.  Share
==================================  ========  ===========  ==========
pair devices XMA1 to XMB2           0.65 mV   1.00         0.65 mV each
mirror XMN1, XMN2                   1.95 mV   0.25         0.49 mV each
fold sources XMF1, XMF2             0.17 mV   1.63         0.28 mV each
tails XMTA, XMTB                    0.55 mV   0.25, 0.28   0.14, 0.15 mV
cascodes XMC1, XMC2                 0.64 mV   0.24         0.15 mV each
legs XRA1, XRB2 (larger current)    0.050%    2.5 /%       0.13 mV each
fold resistors XRF1, XRF2           0.034%    3.6 /%       0.12 mV each
legs XRA2, XRB1                     0.050%    1.0 /%       0.05 mV each
root-sum-square                                            1.58 mV
==================================  ========  ===========  ==========

The pairs carry 68% of the variance.

Result
------

==============================  ===========================================================  ================================================
Figure                          Run (schematic)                                              Value
==============================  ===========================================================  ================================================
offset, 10 samples              ``erramp --corner typ --samples 10``                         -2.86 to +2.00 mV, 1.49 mV sigma
nominal offset, gain, current   same, nominal                                                0.06 mV, 83.6 dB, 50.2 uA
offset, 10 samples              ``erramp --corner slow,slow_cold,fast --samples 10``         1.53, 1.41 and 1.46 mV sigma
gain, 10 samples                same                                                         75.6 to 78.0, 86.9 to 90.8, 87.5 to 90.7 dB
``erramp_gm_rel_250``           ``erramp`` at typ, slow, slow_cold, fast                     0.962, 0.959, 0.977, 0.966
``erramp_pair_match``           ``erramp --corner typ --samples 10``                         0.9980 to 1.0022
==============================  ===========================================================  ================================================

The supply current is 50.2 uA at typ against the 50 uA budget: the two fold
boosters' tails and their replica take 1.8 uA, where the old F1 booster took
1.1 uA (``failure_erramp_fold_margin.rst``). The gain-loop margins of this
cut are in ``failure_erramp_fold_margin.rst``.
