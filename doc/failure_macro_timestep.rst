Transients stopped at a clock edge
==================================

Whole-macro transients stopped with "timestep too small; trouble with node
clk". Every stop lay 0.3 to 0.6 ns into a clock edge, while CLK crossed the
clock inverters' threshold, and the place moved with any small change of
the circuit, the options or the mismatch draw. A given netlist and option
set stopped at the same time on every run.

Failure
-------

At typ (schematic), with ``method=gear reltol=1e-4``, ``agc`` stopped at
1.0 us, 1.5 us and 2.0 us after three unrelated detector changes. In one
``make typ`` run, ``envelope`` stopped at 18.0 us and ``wake`` at 1.75 us,
and 5 of the 10 ``mismatch`` samples stopped.

The last accepted point before a stop is ordinary: CLK near 0.45 V, the
flip-flops' floating stack nodes between -0.1 V and 1.27 V, no NaN and no
model warning. Every later step, down to 6.25e-21 s, fails to converge.
ngspice names the first node that failed its test, and CLK is the first free
node of the decks, so the name does not locate the fault.

Cause
-----

One ``sg13g2_dfrbpq_1`` toggling through an ``sg13g2_inv_1``, clocked at
4 MHz, shows it: over 20 us, 3 of 20 mismatch seeds stopped, with a 50 ohm
or an ideal clock source alike, while an inverter alone never stopped.
ngspice's charge tolerance ``chgtol`` defaults to 1e-14 C, more than the
whole gate charge of a minimum kit device at 1.2 V. The step control
therefore accepts long steps across a clock edge with the cells' internal
charges poorly resolved, and the next step starts from a point that Newton
cannot leave.

Fix
---

``signoff/harlev.toml`` sets ``chgtol=1e-16``. On the same flip-flop deck
over 40 seeds:

.. list-table::
   :header-rows: 1

   * - Options beside ``method=gear reltol=1e-4``
     - Seeds that stopped
   * - none
     - 3 of 20
   * - ``vntol=1e-7``
     - 8 of 40
   * - ``chgtol=1e-15``
     - 1 of 40
   * - ``chgtol=1e-16``
     - 0 of 40

Options that moved the stops without ending them, on the flip-flop deck or
the sequencer alone: ``abstol=1e-9`` and ``1e-15``, ``gmin=1e-9`` and
``1e-11``, ``reltol=1e-3`` and ``1e-5``, ``trtol=1``, ``maxord=1`` and
``4``, ``itl4=200``, ``method=trap``, KLU in place of Sparse, a larger clock
route load, 2 ns clock edges, a 1 ns maximum step and a 1 kohm ``rppd`` in
series with the clock pin. ``rshunt=1e12 cshunt=1e-16`` stay from the first
attempts and move no figure. The ``agc`` regulated output moved from
432.9 mVpp to 432.6 mVpp with ``chgtol``.

The price is time: the flip-flop deck runs about twice as long, and so do
the whole-macro benches. The envelope and mismatch benches were shortened
to keep CI near its 30 minutes (levels 2 us apart, and 1.5 us at 630 mVpp
in the mismatch run).

Where the time goes
-------------------

A deck of the sequencer netlist alone (kit cells, 4 MHz clock through
50 ohm, PD released at 0.5 us, 5 us at typ, schematic) shows the cost:

.. list-table::
   :header-rows: 1

   * - Options beside ``method=gear reltol=1e-4``
     - Time points
     - Analysis time
   * - none
     - 2925
     - 101 s
   * - ``chgtol=1e-16`` (as built)
     - 7998
     - 202 s
   * - ``chgtol=1e-15``
     - 7998
     - 218 s
   * - ``chgtol=1e-16 trtol=50``
     - 4433
     - 139 s

Most points fall 0.5 to 1.5 ns into each clock edge, at steps of 2 to
4 ps. A ``sg13g2_buf_2`` between the CLK pin and the flip-flops raised the
count to 8989, so the slow input edge is not the cause. ``trtol=50`` was
not tested against the stops and is not used. In the whole run of
``.ci/run`` the benches took 439 CPU minutes in all; ``wake``,
``envelope`` and ``steps`` took 26 to 30 minutes each per corner. In a
later run, after the VRST follower change of
``failure_det_vrst_headroom.rst``, they took 349 CPU minutes, 17 to 21
minutes each, and ``.ci/run`` took 46 minutes (41 minutes in the run
after it). Which part of that is the
circuit and which the machine was not measured.

In that run, with 8 runs at once, ``steps`` at ``fast`` and ``slow_cold``
reached signoff's default time-out of 30 minutes and were cut off without
a figure, and ``envelope`` at ``fast`` ended 12 s short of it. The three
longest benches now carry ``minutes = 60`` in ``signoff/harlev.toml``.

Faster options that stop
------------------------

``scripts/stop_test.py`` rebuilds the flip-flop deck (``sg13g2_dfrbpq_1``
toggling through ``sg13g2_inv_1``, 4 MHz clock through 50 ohm, 1 ns edges,
20 us at tt with mismatch) and runs it once a seed. Its runs of 40 seeds,
each with ``rshunt=1e12 cshunt=1e-16`` beside the options shown:

.. list-table::
   :header-rows: 1

   * - Options
     - Seeds that stopped
     - Mean time points of the rest
   * - ``method=gear reltol=1e-4``
     - 0 of 40
     - 9190
   * - ``method=gear reltol=1e-4 chgtol=1e-16`` (as built)
     - 0 of 40
     - 22236
   * - ``method=gear reltol=3e-4 chgtol=1e-16``
     - 1 of 40
     - 16618
   * - ``method=gear reltol=1e-4 chgtol=1e-16 trtol=50``
     - 3 of 40
     - 13037
   * - ``method=gear reltol=1e-3``
     - 5 of 40
     - 6066
   * - ``method=gear reltol=1e-3 chgtol=1e-16``
     - 7 of 40
     - 11658

The rebuilt deck does not stop without ``chgtol``, where the first one
stopped on 3 of 20 seeds, so this deck alone no longer shows the cause; the
whole-macro stops above it did. Every option that saves time stops on some
seeds. On a 1.5 us ``agc`` deck at typ, ``reltol=1e-3`` took 50 s against
84 s as built and moved the output by under 0.4 mV, but it is not used. The
sign-off run therefore stays well over 30 minutes on 8 cores.

Sequencer RTL in the long benches
---------------------------------

The benches ``envelope``, ``steps``, ``mismatch`` and ``wake`` now run
``rtl/harlev_seq.sv`` in Icarus through ngspice's ``d_cosim``
(``benches/seq_rtl.inc``), and kit cells at transistor level drive RST0,
RST1 and READY into the analog core ``harlev_core``. With no flip-flop at
transistor level left in them, they take ngspice's default ``chgtol``
(a deck's own ``.option`` line comes after the configuration's and wins).
``agc``, ``pd``, ``active`` and ``seqcheck`` keep the kit-cell netlist and
``chgtol=1e-16``, so regulation, currents and the sequencer itself are
still judged at transistor level.

Icarus runs once per ngspice process, so ``benches/harlev_seq_bank.sv``
holds four sequencers on one clock behind one input and one output vector,
and ``wake`` runs its four wake-ups (40 and 630 mVpp, released on a clock
edge and between edges) as four macros side by side in one transient. A
``d_cosim`` output is 0 at the operating point, so each reset driver ORs
in PD: the power-down state is then the one the kit-cell netlist gives.
The post script refuses a run whose log shows the co-simulator's
port-count warning.

The two views, run alone at typ (``signoff sim signoff/harlev.toml agc
--corner typ`` and the same with ``agc_rtl``, schematic, both with
``chgtol=1e-16``, release 0.56 us):

.. list-table::
   :header-rows: 1

   * - Sequencer view
     - ``out_mvpp``
     - READY after release
     - Run time
   * - kit-cell netlist (``agc``)
     - 432.50 mVpp
     - 2.816 us
     - 388 s
   * - RTL, bridges' default 1 ns delay
     - 431.39 mVpp
     - 2.818 us
     - 225 s
   * - RTL, 10 ps bridge delay (as built, ``agc_rtl``)
     - 431.86 mVpp
     - 2.817 us
     - 296 s, beside three other runs

With the default bridge delay the RTL's resets came 2 ns after the kit
cells', which left the trough 0.11 mV higher at the end of each reset and
the output 1.1 mV lower. The bridges now take 10 ps, and the two views
agree within 0.64 mV. At typ, alone with default ``chgtol``, ``steps``
took 405 s and ``wake`` (four macros) 795 s, against 17 to 21 minutes a
bench and a corner before.

Relative tolerance in the long benches
--------------------------------------

The sign-off options set ``reltol=1e-4``, with which the kit-cell
sequencer was first made to run clean. The benches whose sequencer is RTL
(``envelope``, ``steps``, ``mismatch`` and ``wake``) take ngspice's default
``reltol=1e-3`` in their own ``.option`` line. The kit-cell benches keep
1e-4: ``agc`` at the default stepped cleanly at all four corners in the runs
below, but in the whole run of commit 69f2ac7, with the buffered detectors
and the extracted stages, it stopped at typ with "timestep too small" on
``clk`` at 3.25 us. Back at 1e-4, the whole run of commit 7735393 found no
power-down operating point for ``agc`` at ``slow_cold`` (gmin and source
stepping and the transient fallback all failed). With ``abstol=1e-11`` and
``vntol=1e-5``, ten times the defaults, and ``reltol`` kept at 1e-4, the
operating point converges and ``agc`` reads 431.1, 431.6, 425.6 and
404.1 mVpp at typ, ``slow``, ``slow_cold`` and ``fast``
(``signoff sim build/scratch.toml ag2 --corner C``, a copy of ``agc`` with
that option line, run side by side with a whole run, extracted stages).
``agc`` and ``agc_rtl`` now carry that line; no whole run was made with it. It halves the run time and moves no
figure by more than 0.3 mV or 0.01 dB. Each run below was made alone or
beside a few others at typ with a throw-away configuration that includes
``signoff/harlev.toml`` and lists copies of the benches with the options
shown (``signoff sim build/scratch.toml BENCH --corner typ``, schematic).

.. list-table::
   :header-rows: 1

   * - Bench
     - Options
     - Figure
     - Run time
   * - ``agc_rtl``
     - ``chgtol=1e-16``, ``reltol=1e-4``
     - 429.95 mVpp
     - 144 s
   * - ``agc_rtl``
     - ``chgtol=1e-14``, ``reltol=1e-4``
     - 430.14 mVpp
     - 67 s
   * - ``agc_rtl``
     - ``chgtol=1e-14``, ``reltol=1e-3``
     - 430.34 mVpp
     - 40 s
   * - ``agc_rtl``
     - the same with ``klu``
     - 430.22 mVpp
     - 38 s
   * - ``agc``
     - ``chgtol=1e-16``, ``reltol=1e-4``
     - 430.40 mVpp
     - 236 s
   * - ``agc``
     - ``chgtol=1e-16``, ``reltol=1e-3``
     - 430.67 mVpp (428.27 at ``slow``, 436.38 at ``slow_cold``, 430.86 at
       ``fast``)
     - 134 s (116 to 122 s at the other corners)
   * - ``agc``
     - ``chgtol=1e-15``, ``reltol=1e-3``
     - timestep too small at 2.0 us on ``clk``
     - none
   * - ``wake``
     - ``chgtol=1e-14``, ``reltol=1e-4``
     - ``err_db`` +0.635 to +0.821, READY 2.627 and 2.777 us
     - 553 s
   * - ``wake``
     - ``chgtol=1e-14``, ``reltol=1e-3``
     - ``err_db`` +0.627 to +0.818, READY 2.627 and 2.777 us
     - 284 s
   * - ``envelope``
     - ``chgtol=1e-14``, ``reltol=1e-3``
     - ``err_db`` +0.605 to +0.849, THD -31.93 and -30.33 dBc
     - 120 s

The whole run that the README names had ``envelope`` at +0.61 to +0.84 dB
and -32.0 and -30.3 dBc at typ with ``reltol=1e-4``. ``signoff run`` runs a
bench only where a row uses it, so ``agc_rtl`` and ``seqcheck``, which hold
no row, are not part of CI; run them with ``signoff sim`` when the sequencer
or its drivers change.

CI time with the drawn stages
-----------------------------

With the default relative tolerance in the RTL benches, a whole-macro run
at one corner takes 4 to 10 minutes, ``wake`` being the longest (8 to
10 minutes beside seven other runs). Once the VGA stages are drawn, the
``stability`` bench dominates: its 22 VGA copies are extracted netlists,
and one corner took 19 to 28 minutes in the whole run of commit 69f2ac7
(``build/signoff/harlev/spec/stability``), which took 2354 s (39 minutes)
in all. The 30 minutes that CI aims at are still missed. The gain-loop and
common-mode sections each hold a full VGA pair a case, all in one operating
point.

Cause: ngspice solves the operating point again at the start of every
``ac`` command, and the bench ran ``op`` and then two ``ac`` sweeps (voltage
injection, then current injection after an ``alter``). With the extracted
stages the circuit has 51,962 equations, and each of the three operating
points took 383 s at typ (3,624 Newton iterations: the direct attempt ran
out at ``itl1=1000`` and dynamic gmin stepping finished the job; 152 s of
180 s went into loading the devices, from ``rusage all``). The AC points
themselves are cheap.

Fix: every detector and VRST loop now has a twin with the current
injection, as the gain and common-mode loops already had, so one ``ac``
sweep serves every loop, and the bench takes KLU (``.option klu``; it has
no ``.noise``, which KLU breaks). The bench now solves two operating
points instead of three, each about half as long.

.. list-table::
   :header-rows: 1

   * - Run, typ, extracted stages
     - Solver and sweeps
     - Time
   * - whole run of commit 7735393
     - Sparse 1.3, ``op`` and two ``ac``
     - 1405 s
   * - ``signoff sim signoff/harlev.toml stability --corner typ``, beside
       four other simulations
     - KLU, ``op`` and one ``ac``
     - 488 s

All 72 figures that both runs print (margins, crossovers, operating-point
errors) agree to four digits.

KLU in the long transients
--------------------------

``rusage all`` after ``wake`` at typ (the run folder of commit 7735393, plain
ngspice, one thread) shows where a whole-macro transient spends its time: of
387 s, 247 s load the devices and 97 s factor the 13,840-equation matrix. KLU
factors it in 32 s. Three RTL benches (``envelope``, ``steps``,
``mismatch``) take KLU; ``wake`` took it too until the whole run of commit
382749a, and now keeps Sparse 1.3 (below); ``agc`` and ``active``, with the
kit-cell sequencer, keep Sparse 1.3: their power-down operating point at
``slow_cold`` converged only with the tolerances above, and was not tried
with KLU.

.. list-table::
   :header-rows: 1

   * - Bench at typ
     - Sparse 1.3
     - KLU
   * - ``wake`` (plain ngspice, same folder)
     - ``err_db`` -0.052 to +0.838, READY 2.62685 and 2.77672 us, 387 s
     - ``err_db`` -0.054 to +0.838, READY 2.62684 and 2.77683 us, 292 s
   * - ``envelope`` (whole run of 7735393 against ``signoff sim``)
     - -0.048 to +0.976 dB, THD -43.36 and -40.65 dBc
     - -0.044 to +0.987 dB, THD -43.32 and -40.72 dBc, 166 s
   * - ``steps`` (the same)
     - 1 us and 500 ns
     - 1 us and 500 ns, 161 s

The figures move by at most 0.011 dB, the size of a change of time step.

In the whole run of commit 382749a (1512 s), ``wake`` at ``slow_cold`` with
KLU found its power-down operating point only by ngspice's transient
fallback, after gmin and source stepping failed, and signoff noted it. The
same run folder with Sparse 1.3 (plain ngspice) converged by dynamic gmin
stepping. The released macros then differ where the start state matters:
the 40 mVpp case released on a clock edge reads -1.21 dB with Sparse and
-1.88 dB with KLU, while the case released between edges reads -1.21 dB in
both and the 630 mVpp cases agree to 0.001 dB. ``wake`` therefore keeps
Sparse 1.3. Before the merge of the detector and VGA changes of that run,
KLU had converged there without the fallback (-1.17 dB, as with Sparse).

The whole run of commit e4f86e7, with ``wake`` back on Sparse 1.3, took
1688 s (28 minutes) on 8 cores; ``stability`` took 364 to 839 s a corner and
``wake`` 585 to 628 s, and no operating point needed the fallback.

