Sequencer bench stopped on the clock node
=========================================

The transistor-level sequencer bench (``benches/seqcheck.sp``) runs four
copies of the synthesised ``harlev_seq`` netlist from one 4 MHz clock
source through 50 ohm. With nothing else on the clock net, the typical run
(schematic, kit cell netlists) stopped at 1.50041 us with "timestep too
small; trouble with node clk", although ``method=gear reltol=1e-4`` was set.

Cause
-----

The clock net held only the cells' gate capacitance, a few tens of fF
behind 50 ohm, a time constant of about 2 ps. At 1.5 us three copies start
a refresh pulse on the same rising edge, and the solver could not settle
that stiff node against the switching cells. The same deck with a 0.5 ns
print step ran through, so the failure depends on the step history and is
not a fault of the logic.

Fix
---

The bench now carries an estimated clock route load of 50 fF (``CCLK``),
as every schematic carries its wire loads. The typical run
(``signoff sim signoff/harlev.toml seqcheck --corner typ``, schematic)
then completes in about 340 s of one thread. The figures measured before
1.5 us did not move (the start 350.5 ns after a release between edges,
reset pulses 124.9 ns wide).
If you see this failure again at another corner, check first that the
clock net has its route capacitance before you change solver options.
