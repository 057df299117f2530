Sequencer bench and reset test
==============================

The sequencer's RTL (``rtl/harlev_seq.sv``) is judged in Icarus by two
benches, which ``scripts/seq_bench.py`` compiles and runs. You run them with
``make seqbench``; signoff runs them as the command bench ``seq`` for the
rows ``seq_bench`` and ``seq_reset``. The transistor-level bench
``seqcheck`` judges the synthesised kit-cell netlist separately.

Design
------

``benches/seq_model.sv`` is a reference model written from the Sequencer
table of ``architecture.md``. It counts the rising CLK edges since the
release: S is the 2nd, RST1 pulses for one high phase at S + 2 + 4k cycles,
RST0 at S + 4 + 4k, and READY rises on the falling edge after the 11th. It
evaluates 1 ps after its inputs move, so a release and a CLK edge in one
time step are seen together.

``benches/seq_tb.sv`` drives the RTL and two copies of the model from one
4 MHz clock, with PD on a 10 ps grid, and compares all three outputs in the
time step of every event of CLK, PD or any output. A release on a rising
edge is metastable in the silicon, so one model copy counts that edge and
the other does not, and each release is judged against the closer copy.
It also holds the RTL's own times to the table, without the model.

``benches/seq_reset_tb.sv`` runs 86 copies of the RTL from power-up, with
no initial values and PD unknown until 1 ns, and counts every X or Z output
from each copy's first PD assertion on.

Cases
-----

=============================  ==================================================
Bench                          Cases
=============================  ==================================================
``seq_tb``, release phase      on either edge and 10 ps before and after it,
                               1 ns before and after the rising edge, and 5
                               points between edges
``seq_tb``, short PD pulses    10 ps, 50, 100, 200 and 249.99 ns, and 1 ns, each
                               at 13 clock phases from the running state
``seq_tb``, refresh pulses     PD in, or on either edge of, each of the first 8
                               refresh pulses
``seq_tb``, READY count        PD at 13 phases of each of the first 13 cycles
                               after the release
``seq_tb``, long run           2003 cycles, 500 refreshes of each capacitor
``seq_tb``, random             400 releases with a fixed seed: PD high 10 ps to
                               1.5 us, released 0 to 400 cycles
``seq_reset_tb``, states       PD asserted after 0 to 19 rising edges in the low
                               phase, on the rising edge, in the high phase and
                               on the falling edge; twice more after a release in
                               the high phase, before any rising edge
``seq_reset_tb``, power-up     PD low from power-up, the clock running through
                               unknown flops, then asserted at the same 4 points
=============================  ==================================================

Every copy in the reset test then releases again, runs 20 cycles and powers
down, all under the check. Both benches stop with ``$fatal`` if their
coverage counts fall short, and the runner then exits non-zero; it also
fails on any compiler warning and on a missing or garbled figure.

Results
-------

From ``signoff sim signoff/harlev.toml seq --corner typ`` (RTL in Icarus;
no corner bears on it):

==================  ======  =====  ==============================================
Row                 Limit   Value  Coverage of the run
==================  ======  =====  ==============================================
``seq_bench``       0       0      718 releases, 5 on a rising edge; 45,313
                                   comparisons, 411 READY rises, 9,422 refresh
                                   pulses; PD 181 times in a pulse and 202 times
                                   in the READY count
``seq_reset``       0       0      86 copies, 154 time steps checked
==================  ======  =====  ==============================================

Icarus lets PD win the race at a release on a rising edge, so the RTL
counted that edge all 5 times; ``tests/test_seq_bench.py`` runs the bench
with CLK winning as well, and the other model copy takes those releases.

Slips the benches catch
-----------------------

``tests/test_seq_bench.py`` applies each patch in ``tests/cases/`` to a copy
of the RTL and checks that the bench or the reset test counts it; the
unpatched RTL gives 0 and 0.

============================  ========================================  ==================
Patch                         Slip                                      Counted by
============================  ========================================  ==================
``seq_ready_late``            READY one cycle late                      ``failures``
``seq_rst_swapped``           RST0 and RST1 swapped                     ``failures``
``seq_one_sync_flop``         S one cycle early                         ``failures``
``seq_pulse_ungated``         pulses of a whole cycle                   ``failures``
``seq_count_sync_reset``      counters cleared on CLK, not PD           ``failures``
``seq_ready_sync_clear``      READY cleared on CLK, not PD              both
``seq_phase_no_reset``        phase counter without PD reset            ``unknown_outputs``
``seq_count_no_reset``        READY counter without PD reset            ``unknown_outputs``
``seq_meta_no_reset``         first synchroniser flop without reset     ``unknown_outputs``
``seq_sync_sync_reset``       synchroniser cleared on CLK, not PD       ``unknown_outputs``
============================  ========================================  ==================

A second test plants READY one cycle late in the model as well as the RTL:
the comparison then passes, and the table's times alone count the slip.

The planted fault ``fault_logic`` (``tests/faults/seq_ready_early.patch``,
READY one cycle early) is aimed at ``seq_bench``. Under it the row reads
1283 in the planted copy's run of ``signoff run signoff/harlev.toml --only
faults``; the ``faults`` check also runs every row clean, so its verdict
comes from the whole run.
