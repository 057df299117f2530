Transients stop at a clock edge (open)
======================================

Whole-macro transients stop with "timestep too small; trouble with node
clk". Every stop lies 0.3 to 0.6 ns into a clock edge, while CLK crosses the
clock inverters' threshold, and the place moves with any small change of the
circuit, the options or the mismatch draw. A given netlist and option set
stops at the same time on every run, so a result repeats.

What was seen
-------------

At typ (schematic), with ``method=gear reltol=1e-4``:

* ``agc`` stopped at 1.0 us, 1.5 us and 2.0 us after three unrelated
  detector changes, and ran clean after others.
* In one ``make typ`` run, ``envelope`` stopped at 18.0 us and ``wake`` at
  1.75 us, and 5 of the 10 ``mismatch`` samples stopped, while ``steps``
  and ``agc`` ran through.

The sequencer alone shows it. Its kit-cell netlist, driven from a 4 MHz
PULSE source through 50 ohm with 20 fF on CLK and 60 fF on each reset
output, ran for 20 us under eight mismatch seeds (``mos_tt_mismatch``).
Seeds 2 and 6 stopped at 3.00037 us and 5.00037 us, and the nominal models
stopped at 5.25 us with 30 fF on CLK. The last accepted point before a
stop is ordinary: CLK at 0.45 V, the flip-flops' floating stack nodes
between -0.1 V and 1.27 V, no NaN and no model warning. Every later step,
down to 6.25e-21 s, fails to converge. ngspice names the first node that
failed its test, and CLK is the first free node of both decks, so the name
does not locate the fault.

Tried on these reproducers
--------------------------

None of these stops it on every seed: a larger clock route load (50, 100
and 200 fF), ``rshunt=1e12``, ``cshunt=1e-16``, ``cshunt=1e-15``,
``gmin=1e-9``, ``gmin=1e-11 abstol=1e-11``, ``abstol=1e-9``,
``vntol=1e-4``, ``reltol=1e-3``, ``reltol=1e-5``, ``trtol=1``,
``maxord=1``, ``itl4=200 itl3=50``, ``method=trap``, KLU in place of
Sparse, 2 ns clock edges, a 1 ns maximum step, and a 1 kohm ``rppd`` in
series with the sequencer's clock pin. Each moved the stops, and each
failed on at least one seed or bench. A 0.001 ohm or a 500 ohm clock
source ran clean on the seeds tried, but the specification's source is
50 ohm, so neither is used.

What stands
-----------

``harlev_agc`` carries route loads on CLK (20 fF), PD (20 fF) and READY
(5 fF), and ``signoff/harlev.toml`` keeps ``rshunt=1e12 cshunt=1e-16``
beside ``method=gear reltol=1e-4``. The figures in ``README.md`` were made
with these options. Three option sets that ran the ``agc`` deck through
agreed to 0.3 mVpp on the regulated output (432.6 to 432.9 mVpp), so the
options do not move a figure.

A row whose run stops this way is not measured, which fails it, and it
stays in ``signoff/pending`` with that reason. The next step is a reduced
deck of one flip-flop on the same clock source, swept over seeds, to find
the device whose evaluation breaks the Newton iteration.
