Sequencer flow
==============

``make flow`` takes the sequencer, ``rtl/harlev_seq.sv``, through the stock
OpenROAD-flow-scripts flow (``$FLOW_HOME``, platform ``ihp-sg13g2``) onto
``sg13g2_stdcell`` to a routed layout in ``build/flow/``. It then times the routed
layout in OpenSTA with its OpenRCX parasitics, at the slow and at the fast kit
corner, one corner a session, and prints three figures:

====================  ===============================================================
Figure                Meaning
====================  ===============================================================
``setup_slack_ns``    worst setup (and max-delay) slack of the slow and fast corners
``hold_slack_ns``     worst hold slack of the slow and fast corners, the gating checks
                      below included
``route_violations``  the detailed router's count after its last iteration
====================  ===============================================================

The ``flow`` bench of ``signoff/harlev.toml`` runs the same script in its own folder
and judges the rows ``flow_setup``, ``flow_hold`` and ``flow_drc``. The script stops
with a non-zero exit, and prints no figure, when a flow stage fails or when a figure
is missing, garbled or has no constrained path. ``synth/harlev_seq.ys``, the
synthesis for the transistor-level benches, is separate and unchanged.

.. image:: harlev_seq_layout.png

You draw the picture above with ``make doc/harlev_seq_layout.png``
(``flow/layout_png.py``, KLayout on ``6_final.gds``).

Files
-----

=========================  ========================================================
File                       Contents
=========================  ========================================================
``scripts/flow.py``        runs the flow stages and the two timing sessions, and
                           reads the figures
``flow/config.mk``         the flow's design configuration
``flow/harlev_seq.sdc``    clock, ports, PD, the gating checks and the 5% derate
``flow/post_cts.tcl``      repair after the clock tree, with the SDC read again
``flow/make_tracks.tcl``   routing tracks on the cells' grid
``flow/fastroute.tcl``     global routing layers and adjustment
``flow/sta.tcl``           timing of the routed layout at one corner
``flow/layout_png.py``     the picture
=========================  ========================================================

Settings
--------

=================================  =====================================================
Setting                            Value and reason
=================================  =====================================================
``CORNERS``                        ``slow fast``: the kit's 1.08 V, 125 C and 1.32 V,
                                   -40 C Liberty under ``$PDK_ROOT``, so that the flow
                                   repairs both
Floorplan                          die 135 x 135 um, core 100 x 100 um, the least that
                                   holds the TopMetal power ring
``CTS_CLUSTER_SIZE``,              8 and 100 um: Liberty's fanout limit of 8 binds the
``CTS_BUF_DISTANCE``               tree too
``MAKE_TRACKS``                    0.48 um in x and 0.42 um in y on Metal1 to Metal5,
                                   the cells' grid
``FASTROUTE_TCL``                  layer adjustment 0.3
``SKIP_CTS_REPAIR_TIMING``         1, with ``POST_CTS_TCL`` reading the SDC again
                                   (propagated clock), then repair and legalisation
``HOLD_SLACK_MARGIN``              0.1 ns
``FILL_CELLS``                     ``sg13g2_fill_1 sg13g2_fill_2``, no decaps
``OR_SEED``, ``NUM_CORES``         1 and 2
=================================  =====================================================

Constraints
-----------

====================  ================================================================
Item                  Constraint
====================  ================================================================
CLK                   250 ns (4 MHz); uncertainty 0.2 ns setup, 0.05 ns hold
Inputs                driven by ``sg13g2_buf_4``
RST0, RST1, READY     50 fF each; output delay 25 ns (10% of the period) max, 0 min
PD                    no input delay (asynchronous); at most 10 ns to every
                      register's reset, in place of recovery to CLK; no removal
                      check
Gating                each refresh enable changes only after CLK has fallen at its
                      gate (below)
Derate                0.95 early and 1.05 late, on cells and on nets
====================  ================================================================

PD clears every register at once. At its release only the synchroniser's first
register has a 1 at D; every other register holds 0 at D until the synchroniser's
output rises, so a late release at those registers changes nothing.

RST0 and RST1 are CLK ANDed with an enable that changes on CLK's falling edge. After
synthesis each gate is an ``o21ai_1`` fed by an inverted CLK, and OpenSTA infers no
clock-gating check on a cell that is no AND or OR. The SDC therefore finds each gate
from its enable register (``refresh0_en``, ``refresh1_en``) and puts a data check on it:
the enable must reach the gate after the inverted clock has risen there, at the same
edge. Without the check, the first routed layout kept 63.5 ps between the two at the
fast corner, counting the 0.05 ns hold uncertainty and the derate (an OpenSTA session
on that run's ``6_final.odb`` with the check added, extracted). With it, the flow's
hold repair puts a ``dlygate4sd3_1`` on each enable. The SDC stops the flow if a gate
takes CLK uninverted, since that edge pairing has not been tried.

Results
-------

Every figure below is from the routed layout with OpenRCX parasitics (extracted), and
from ``make flow`` (``python3 scripts/flow.py``) on commit 0dcb843 unless the text says otherwise. The run
is deterministic: five runs gave the same figures.

==================================  =========  =========  =========================
Figure                              Slow       Fast       Limit
==================================  =========  =========  =========================
Setup slack (PD to a reset)         9.066 ns   9.607 ns   at least 0
Hold slack (``wake_count[3]``)      0.375 ns   0.128 ns   at least 0
Gating check, worst enable          0.756 ns   0.296 ns   (in the hold slack)
Detailed-route violations           0                     at most 0
==================================  =========  =========  =========================

``signoff sim signoff/harlev.toml flow --corner typ`` on commit 0dcb843 gave
``setup_slack_ns = 9.0659``, ``hold_slack_ns = 0.1283`` and ``route_violations = 0``, all
three rows met, in 56 s of wall time on two cores. The flow's own final report, with both corners in one session,
gave 9.066 ns and 0.126 ns. Clock-to-output slack is about 98 ns, so the setup figure
is the 10 ns bound on PD less its 0.63 ns path and the recovery time.

The layout holds 52 cells (11 flip-flops, 6 clock buffers, 5 clock inverters, 3 hold
delay cells) with 943 um2 of cell area, 9.7% of the core, and 2449 fill cells.

ORFS's ``make drc`` (its ``sg13g2_minimal`` deck, run by hand on the same layout, not
part of ``make flow``) reported 15 items, each a global density rule (Activ, GatPoly,
Metal1 to Metal5, TopMetal1 and TopMetal2) over the whole 135 um block, and no width,
space or enclosure item. Density is judged with the macro in its chip. The flow's
``make lvs`` fails as installed, so the script does not call it.

Notes
-----

- OpenSTA pairs a data check's hold with the edge one period before the launch, so the
  gating check read 250 ns of slack until ``set_multicycle_path -hold -1`` moved it to
  the same edge. OpenSTA then warns (STA-1551) that the gate's pin is no register
  endpoint; the check still holds: a hold requirement of 0.2 ns lowered its slack by
  0.2 ns (an OpenSTA session on the first run's layout, fast corner).
- The slow and fast corners share one parasitic extraction: the platform has one set
  of OpenRCX rules.
- The flow runs from nothing each time. ``scripts/flow.py --read-only`` times and reads
  a finished run again without rerunning the flow.
