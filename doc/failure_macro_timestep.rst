Whole-macro transient stopped on the clock node
===============================================

The whole-macro benches run the sequencer's kit-cell netlist beside the
analog blocks. After the detector change of the standing current, the
``agc`` deck at typ (schematic) stopped with "timestep too small; trouble
with node clk" at 1.0 us, 1.5 us and 2.0 us in successive runs, each time
0.3 ns into a rising clock edge, although ``method=gear reltol=1e-4`` was
set.

Cause
-----

The same stiff clock node that stopped the sequencer bench
(``failure_seq_timestep.rst``): 50 ohm of source into a few tens of fF of
gates, with cells switching on the edge. The place it stopped moved with
small changes elsewhere in the circuit, so it is a solver failure and not a
fault of the logic.

Fix
---

``harlev_agc`` carries estimated route loads on CLK (20 fF), PD (20 fF) and
READY (5 fF), and ``signoff/harlev.toml`` adds ``rshunt=1e12`` to the
``[spice]`` options. Three variants ran clean: ``rshunt=1e12``, a 1 ns
maximum step, and ``gmin=1e-11 abstol=1e-11``. They agreed to 0.3 mVpp on
the regulated output (432.6 to 432.9 mVpp), so the option does not move a
figure. The 1 TOhm shunt adds under 1 pA a node, against nanoamperes of
hold leakage and a 2 uA power-down limit.
