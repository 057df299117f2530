Error amplifier: offset above 2 mV sigma
========================================

The error amplifier (``cells/harlev_erramp.spice``) compares AUXP - AUXN with
VREFP - VREFN through two degenerated NMOS pairs, each on one tail with a
30 kohm ``rppd`` leg in each source. Its offset, referred to the auxiliary
output differential, should stay under 2 mV sigma.

Failure
-------

The 10-sample mismatch run of the first rebuilt cut (``signoff sim
signoff/harlev.toml erramp --corner typ --samples 10``, schematic) gave
-3.88 to +2.86 mV, 2.29 mV sigma. A per-device sweep (1 mV in series with each
gate, 1% on each resistor, times the kit's sigma for the device's area) gave
2.66 mV root-sum-square. The largest terms are the degenerated NMOS mirror
(1.08 mV a device), the four pair devices (0.97 mV each) and the PMOS
cascodes (0.48 mV each).

Cause
-----

A linear range of ±250 mV needs about 0.3 V of degeneration (I*R), so the
pair Gm is only 2I/0.36 V at 200 mV. Every current mismatch in the fold, the
cascodes and the mirror is divided by that Gm, and the pair devices enter
one to one. The pair area is held down by the auxiliary VGA's output
resistance: each 100 fF on AUXP and AUXN cost about 4 degrees of gain-loop
phase at the highest slope.

Attempts
--------

#. Pairs of 36 um2 (12/3 um): budget about 2.0 mV, but 209 fF on each AUX
   pin and a gain-loop margin of 23 degrees at typ.
#. Pairs of 16 um2 with a degenerated fold (``rppd`` sources, 0.17 V) and a
   degenerated, cascoded mirror: 2.29 mV sigma over 10 samples, 2.66 mV
   budget, gain-loop margin 41.3 degrees at typ.
#. Pairs of 12 um2: 2.9 degrees more margin, about 2.9 mV of offset; not
   kept.

The cut with the tails on their own diode gave -4.09 to +4.24 mV, 2.44 mV
sigma over the 10 samples, and 2.47 mV from the per-device sweep. The present
cut feeds that diode from a replica of the fold reference and holds the
mirror at 0.83 uA at typ (``failure_erramp_fold_margin.rst``): -3.72 to
+4.20 mV, 2.40 mV sigma (``signoff sim signoff/harlev.toml erramp --corner
typ --samples 10``, schematic). Each uA in the mirror adds about 0.4 mV
sigma.

Fix
---

With the rebuilt VGA stages the gain law is flat enough for a 1.27 pF Miller
capacitor (see ``failure_erramp_gain_loop.rst``), and the loop keeps its
margin with the 36 um2 pairs (12/3 um, four fingers). The 10-sample run
(``signoff sim signoff/harlev.toml erramp --corner typ --samples 10``,
schematic) gives -3.32 to +3.85 mV, 2.03 mV sigma; the 2 mV target still
misses by 0.03 mV. That cut drops the slow_cold crossover to 0.956 MHz
(see ``failure_erramp_gain_loop.rst``), so it is not kept: the kept cut has
the 16 um2 pairs and the 2.44 mV sigma of the earlier run.

Earlier note: no fix within the loop's phase budget with the old VGA. A lower auxiliary
output resistance in the VGA would allow pairs of 36 um2 or more, and a
larger mirror with its pole kept above 30 MHz needs more cascode current.
