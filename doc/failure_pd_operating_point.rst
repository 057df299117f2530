Power-down operating point lost at slow_cold
============================================

The ``agc`` bench starts from the macro's power-down state, found by
ngspice's operating point with PD high. After the two-stage trough buffer
of ``failure_det_trough_reset.rst`` went in, that operating point failed at
``slow_cold`` in the whole CI run on commit a6969bb: dynamic gmin, true gmin
and source stepping all failed, and so did ngspice's transient operating
point at its default 100 ns steps over 10 us. The bench stopped before its
transient and ``regulation`` at ``slow_cold`` had no figure. The other
whole-macro benches converged: the co-simulated ones start from a
different state (``d_cosim`` outputs are 0 at the operating point), and
``pd`` and ``active`` reached their operating points.

Cause
-----

Swapping the two changes of that note, one at a time, on the ``agc`` deck at
``slow_cold`` (scratch decks, not kept):

.. list-table::
   :header-rows: 1

   * - Trough buffer
     - VRST follower
     - Power-down operating point
   * - one stage (before)
     - symmetric (as built)
     - converges
   * - two stages (as built)
     - one stage (before)
     - fails

With PD high the buffer's bias is off, and its second stage and Miller
branch leave the hold and trough nodes with nothing but leakage to set them.
Newton then has to find the leakage balance of two 2 pF nodes and the
floating VRST and VCM0 nodes together, at the coldest corner.

Attempts that did not help, each on the same deck:

- NMOS ties gated by the powered-down bias, from the buffer's mirror output
  to its diode and from its output to its input, to give the floating nodes
  a path in power-down.
- KLU in place of Sparse; more gmin or source steps; the ``agc`` deck without
  its tenfold looser ``abstol`` and ``vntol``.
- An operating point at ``reltol=1e-3`` converges, but the transient must
  keep ``reltol=1e-4`` (``failure_macro_timestep.rst``). An option changed
  after ``stop`` does not reach the resumed transient: on an RC and diode
  deck the resumed run kept the first tolerance (20 points against 968 at
  the tighter one), so the two tolerances cannot be split that way.

Fix
---

``benches/agc.sp`` sets ``optran 1 1 1 1n 1u 0``: ngspice still tries its
operating point, gmin and source stepping first, and only where all of them
fail runs a 1 us transient operating point in 1 ns steps from zero, with
every source at its starting value. PD is high, so the sequencer's resets
hold every flip-flop cleared through it, as on the chip at power-up. The
floating nodes then sit where 1 us leaves them (the hold nodes 0.47 V
against 0.67 V with a 1 us supply ramp); the first refresh after release
resets both capacitors to VRST, so the regulated figure does not depend on
them.

Results
-------

``signoff sim signoff/harlev.toml agc --corner C -j 1``, schematic core
with the extracted VGA stages:

.. list-table::
   :header-rows: 1

   * - Corner
     - Operating point
     - ``out_mvpp``
   * - typ
     - dynamic gmin stepping
     - 400.00 mVpp
   * - slow_cold
     - transient operating point
     - 388.38 mVpp

A supply ramp in the transient operating point (``optran 0 0 0 1n 2u 1u``)
also converged at ``slow_cold``; it is not used, since it would replace the
ordinary operating point at every corner.
