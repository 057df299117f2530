Design review
=============

The plan was reviewed twice by reading, before any simulation. Each finding
below came with a failing case from the plan's own numbers, and the circuit
carries the fix. The right-hand column names the bench or test that covers
it and its figure at the typical corner. Unless a row says otherwise, the
figures come from the schematic, in one whole run of
``signoff run signoff/harlev.toml -j 8``; the crossing runs were made with
``signoff sim``.

Run records
-----------

Some figures in ``doc/`` name commits that are not in this history:
02ab4f2, 382749a, 668d512, a98c4a3, dff6078, e285ce7, e4f86e7 and
e5e73b4. They were made on a machine that was shut down before its commits
landed. The work that stood at its last commit came back as uncommitted
changes and landed as be83fae to 0ed1852, with the same cells, benches and
layout script; the attempts a98c4a3 and e5e73b4 had already been taken back
and did not come back. You can read a figure that names one of these commits
as a run of the circuit the note describes, but you cannot check it out.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, typical result
   * - 1
     - Each detector reset dumped hold charge into VCM0, the auxiliary
       reference, and the output settled about 0.9 dB high.
     - fatal
     - Resets go to VRST, a follower of VCM0 (``harlev_cmref``). Nothing
       switches on VCM0, which carries 2 pF.
     - ``peakdet`` prints the VCM0 excursion during a reset: 0.24 mV at
       40 mVpp. ``agc``: 432.9 mVpp.
   * - 2
     - At 630 mVpp the auxiliary stage saw a different common mode and
       triode state than the main stage, and the output regulated 2 to
       5.5 dB high.
     - fatal
     - Each detector stores crest and trough, and the auxiliary VGA gets
       PK - TR about the input common mode from the detectors' buffers through
       the mux. The error
       amplifier compares it with VREFP - VREFN directly.
     - ``envelope`` at 400 and 630 mVpp: +0.52 dB and +0.34 dB at typ, within 0.53 dB at every corner (``signoff run``).
   * - 3
     - A near-threshold triode set THD at the 630 mVpp gain (-25 dBc).
     - fatal
     - Segmented ``rppd`` degeneration with ladder-driven switches in
       ``harlev_vga_stage1`` and ``harlev_vga_stage2``.
     - ``thd``: -42.0 dBc at the 630 mVpp gain, -31.6 dBc at 400 mVpp,
       -30.9 dBc at 250 mVpp, -52.9 dBc at 40 mVpp. The 400 and 250 mVpp
       points have no row and are worse than the 630 mVpp one. At ``slow``
       the 630 mVpp figure is -17.7 dBc (``failure_vga_crest_headroom.rst``),
       listed.
   * - 4
     - A stage could not reach +12 dB (about 10.2 dB).
     - fatal
     - gm/ID near 16 and I*RL near 0.35 V in both stage cells.
     - ``stage``: -5.36 to -5.26 dB and 13.65 to 14.10 dB over the two
       stages.
   * - 5
     - ``slow_cold``, 630 mVpp at 0.85 V common mode: the crest of 1.01 V
       stopped the detector near 0.86 V.
     - fatal
     - Folded-cascode OTAs whose PMOS fold sources hold the pair drains
       near VDDA - 0.15 V, an NMOS output cascode and a weak-inversion
       charging PMOS.
     - Crossing run ``signoff sim signoff/harlev.toml peakdet --corner
       slow_cold --at vcm=0.85``: PK reached 1.0005 V for a 1.0067 V crest,
       the stored amplitude is 308.6 mV for 313.6 mV at the pins
       (-0.14 dB). The same command also ran at 85 C, because the
       hot-hold row adds that temperature, which is the locked ``slow``
       corner at 0.85 V common mode. There PK stopped at 0.967 V and the
       stored amplitude is 1.41 dB low, listed as ``det_crest_slow_085``.
   * - 6
     - Charge shared between the auxiliary gate and a fresh capacitor lifted
       a 630 to 63 mVpp step's stored amplitude, and settling reached 2.5 us.
     - fatal
     - Followers between the mux and the auxiliary VGA, switched nodes of
       5 fF, 2 pF hold capacitors.
     - ``steps``, each step down 275 ns after a detector-0 reset ends
       (the post script checks the placement): down 0.5 and 1.0 us, up 500 ns at typ, and the same at slow. At fast and slow_cold the 40 mVpp level itself lies outside the band, so the rows are listed.
   * - 7
     - The 10-sample mismatch row had no margin at 3 sigma.
     - serious
     - 150 um2 OTA pairs, crest and trough double the auxiliary input.
     - ``mismatch``, 10 samples: 40 mVpp errors of -2.67 to +1.85 dB, 3 of 20 values outside ±2 dB, listed.
   * - 8
     - A release on a rising CLK edge put READY after 3.0 us.
     - serious
     - READY on the falling CLK edge after the 11th rising edge; both
       capacitors held in reset through power-down.
     - ``wake`` with the release on a rising edge and between edges:
       READY 2.876 and 2.776 us after release at typ, 2.78 to 2.88 us at
       every corner. ``seqcheck`` (four release phases): READY 2.63 to 2.88 us
       after release.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, typical result
   * - R1
     - Fast process, 85 C, 40 mVpp: the off charging devices leak in hold,
       the stored amplitude grows and the output reads low.
     - serious
     - The trough discharger's sources sit on SN, about 0.2 V, so an off
       NMOS sees a negative gate-source voltage. The case holds, for another
       reason than off-device leakage: at 40 mVpp neither loop turns off in
       hold, and the chargers pass 12.5 nA (crest, gate 70 mV below VDDA)
       and 9.0 nA (trough, gate 14 mV below SN). Open;
       ``doc/failure_det_hold_hot.rst``.
     - Project row ``det_hold_hot`` (``peakdet`` at ``fast``, 85 C, limit
       ±0.5 mV): 3.43 mV of growth over a hold at fast and 85 C.
       Listed in ``signoff/pending``.
   * - R2
     - One drawn stage cell cannot serve as both VGA stages: stage 2's
       large gates would load stage 1, or small pairs would miss the
       mismatch budget.
     - fatal
     - Two leaf cells, ``harlev_vga_stage1`` (80 uA, its own loads and pair
       area) and ``harlev_vga_stage2`` (50 uA), both used in ``harlev_vga``.
       The ``stage`` bench runs each. Neither is drawn yet.
     - ``stage``: both cells span -5.3 to +13.6 dB or more. The layouts are
       listed as not built.
   * - R3
     - After a long power-down the capacitors drift to a rail, and the VRST
       follower cannot restore 8 pF before READY.
     - fatal
     - While PD is high a transmission gate ties VRST to VCM0, so the input
       divider holds all four capacitors near the common mode. The gate
       opens at release.
     - ``wake`` starts from the operating point with PD high, which is the
       settled power-down state. At typ the envelope is +0.76 dB (40 mVpp)
       and +0.34 dB (630 mVpp) when READY rises. At fast and slow_cold the
       40 mVpp figure carries the envelope row's static error (+1.33 and
       +1.21 dB), listed.
   * - R4
     - The stability bench measured idle detector loops and left out the
       mux and VRST followers.
     - serious
     - Each detector loop, with its buffer and the buffer's loads, is
       measured with a DC load on the hold node of 1 nA, 10 nA, 100 nA, 1 uA
       and 4 uA, the VRST follower with 0, 4 and 8 pF, and the gain loop at
       seven input levels. Every margin is printed as ``pm_deg``. The bench
       fails when a detector loop's output sits more than 5 mV from its
       input at the operating point. The figures to the right are from
       before the buffers; ``failure_det_hold_coupling.rst`` has the present
       ones.
     - ``stability`` at typ: 54.6 to 89.6 degrees over 22 loops. Lowest:
       trough loop at 100 nA (54.6 degrees), VRST follower with no
       capacitor (55.1 degrees). The gain loop reads 86.9 to 89.6 degrees
       (``failure_gain_loop_bench.rst``). At slow and slow_cold the trough loop
       with a 4 uA load has no crossover, because the raised trough source
       leaves its OTA no output range at that current. The trough loop also
       reads 26.4 and 34.5 degrees at 1 and 10 nA at slow_cold, and 40.2
       degrees at 10 nA at fast; listed.

Review of the first whole-macro cut
-----------------------------------

Findings 9 to 21 came from reading the first cut's netlists and figures,
and the revised plan that answers them was read once more by a reviewer
with no part in it. The fixes below were built block by block and run
with ``signoff sim`` (schematic). Where a rebuilt block was not taken into
the macro, the row says so and names the note that records the attempt.
The macro figures come from the whole run named in ``README.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, result
   * - 9
     - The detector loops have no defined off state; hot, the stored
       amplitude grows 3.43 mV in a hold.
     - fatal
     - Built as planned in a rebuilt detector (voltage-output OTAs on the
       charger gates, buffers inside the loop, trough discharger to VSS),
       but not taken into the macro: its charger's gm spans three decades
       over 1 nA to 4 uA, and with 45 degrees at every current its loop
       crosses near 1.4 MHz and slews 0.5 V/us, so it captures -3.8 mV
       (40 mVpp) to -137 mV (630 mVpp) off after one period, and ``agc``
       read 606.78 mVpp with it. The macro keeps the first detector.
     - ``peakdet`` on the rebuilt cut at every corner
       (``failure_det_loop_speed.rst``, ``failure_det_hold_trough.rst``).
       Open, listed; the plan goes back to review (finding 22).
   * - 10
     - The amplitude path's offsets are five times the budget (4.0 mV
       sigma on A at 40 mVpp).
     - fatal
     - Per-device budgets were taken for every rebuilt block
       (``offset_budget.rst``): the rebuilt detector 1.74 mV, the
       auxiliary unit about 1.8 mV, the error amplifier 0.24 mV on A.
       The whole path misses 0.8 mV sigma.
     - ``mismatch``, 10 samples, and ``offset_budget.rst``; listed.
   * - 11, 21
     - The VGA stages cannot stay saturated at the crest; a fixed DC drop
       leaves stage 1 no window at 0.85 V common mode.
     - fatal
     - PMOS bleeds beside every load, a common-mode loop per cell
       (stage 1 about 40 mV above VCM0, stage 2 at VCM0), stage 1
       reaching -9 dB first, weak-inversion sinks, each cell split into a
       core and a wrapper so that the loop can be broken.
     - Hand and transient figures in ``failure_vga_crest_headroom.rst``:
       crest VDS 0.132 V at ``slow`` with 0.85 V, sinks keep 0.28 V at
       ``slow_cold`` with 0.75 V (cells before finding 25). ``thd`` at
       630 mVpp, from ``signoff sim``: -44.3, -43.1, -40.8 and -41.9 dBc at
       typ, slow, slow_cold and fast; 400 and 250 mVpp are held to -34 dBc
       as the project rows ``thd_400`` and ``thd_250`` (-39.1 dBc or better).
       At ``slow`` with 0.85 V, 630 and 40 mVpp read -33.4 and -39.4 dBc,
       listed (``failure_vga_low_gain_thd.rst``).
   * - 12
     - The detector's cascode bias starves the folded pair at the crest.
     - serious
     - Built in the rebuilt detector (cascode gates from diodes at the
       cascodes' own density), which is not in the macro.
     - Open with finding 9.
   * - 13, 17
     - The error amplifier's offset alone is 0.29 dB sigma; undegenerated
       pairs would be fully switched at regulation.
     - serious, fatal
     - Each pair degenerated on one tail (30 kohm legs), interleaved unit
       devices, a degenerated fold and cascoded mirror, tails on their own
       diode fed from a replica of the fold reference, a booster on each
       fold node.
     - ``erramp``: Gm at 250 mV is 0.959 to 0.977 of its 0 mV value over
       the corners (row ``erramp_linear``); pair Gm ratio 0.9980 to 1.0022
       over 10 samples (row ``erramp_pair_match``); offset 1.49 mV sigma
       over 10 samples at typ against 2 mV (``failure_erramp_offset.rst``,
       ``failure_erramp_fold_margin.rst``).
   * - 14
     - The gain loop copies detector motion into the main gain.
     - serious
     - The envelope bench takes each level's worst period over its last
       1 us and the closed-loop THD at 40 and 630 mVpp (project rows
       ``envelope_thd_high_gain``, ``envelope_thd_low_gain``). The cause,
       growth in hold, stays with finding 9.
     - ``envelope`` at every corner.
   * - 15
     - Benches measured less than their rows.
     - serious
     - ``steps`` times each step on its own and prints an unsettled step as
       its whole window, a lower bound; ``peakdet`` of the rebuilt cut
       covers the whole hold; the crossings were run once.
     - ``tests/test_post.py``; ``failure_det_crossings.rst``.
   * - 16
     - The plan's simulation budget was five times too small.
     - serious
     - ``envelope``, ``steps``, ``mismatch`` and ``wake`` run the sequencer's
       RTL through ``d_cosim`` with kit-cell drivers and ngspice's default
       ``chgtol``; ``agc``, ``pd``, ``active`` and ``seqcheck`` keep the
       kit-cell netlist.
     - ``agc`` 432.50 and ``agc_rtl`` 431.86 mVpp at typ, 0.64 mV apart
       (``failure_macro_timestep.rst``); CI time in ``README.md``.
   * - 18
     - Wide weak-inversion VGA sinks leak in power-down.
     - fatal
     - A 10/0.13 um footer under each unit.
     - ``pd`` at ``fast``, 85 C, with 630 mVpp at the inputs: 0.456 uA.
   * - 19
     - A hold clamp at a replica point grows the stored amplitude.
     - serious
     - No clamp or standing current in the rebuilt detector, which is not
       in the macro; its trough OTA still rests at 0.16 V hot and grows A
       by 12.3 mV.
     - Open with finding 9 (``failure_det_hold_trough.rst``).
   * - 20
     - A 0.5 MHz lowest crossover misses the step budgets.
     - serious
     - With the rebuilt VGA the gain law's crossovers span a ratio under
       3, and a 1.27 pF Miller capacitor gives every level 45 degrees.
     - Gain-loop section of ``stability`` (``signoff sim`` at each corner,
       cells of findings 25 and 26): worst 86.0 (typ), 94.1 (slow), 84.1
       (slow_cold) and 78.7 degrees (fast), lowest crossover 1.28 MHz
       (630 mVpp, ``slow``). Before those findings: worst 63.7 degrees
       (fast), lowest crossover 1.88 MHz.
   * - 22
     - A charger driven straight by the OTA's voltage output cannot both
       hold 45 degrees from 1 nA to 4 uA and capture a 630 mVpp crest
       within 0.5 mV in one period (found in building finding 9's fix).
     - fatal
     - None built. A charger whose gm is held in a narrow range, such as a
       current-mirror charger set by the OTA's output current, changes the
       plan, so it goes to a fresh review before it is built.
     - Listed.
   * - 23
     - Error-amplifier tails mirrored at L = 8 um from the L = 2 um bias
       line passed 16% too much at ``slow_cold``, starved the fold and gave
       27 mV of offset (found in building).
     - serious
     - The tails take a local diode at their own length, fed from a
       replica of the fold reference, so that the folds carry 1.06 to 1.10 tails
       at every corner (``failure_erramp_fold_margin.rst``).
     - ``erramp`` at ``slow_cold``: 0.16 mV offset, 85.4 dB; 83.7 to
       87.1 dB over 10 samples, no second operating point.
   * - 24
     - Stage 1's output pole was set by the stage-2 pair's gate overlap
       times stage 2's gain: 17.2 MHz at ``slow_cold``, 14.7 MHz for the
       VGA (found in building).
     - serious
     - Stage-2 pairs 12/0.5 um, stage-1 pairs 30/1.5 um, stage-1 bleeds
       16/2 um.
     - ``bw``: 25.8, 24.5, 23.3 and 27.4 MHz at typ, slow, slow_cold and
       fast with the sense resistors of finding 26
       (``failure_vga_bandwidth.rst``), from ``signoff sim``.
   * - 25
     - Stage 2's top branch, 42 times the floor's conductance behind a W/L
       48 switch, carried 22 to 38% of the degeneration current at the
       630 mVpp gain while its switch was 3 to 5% on in weak inversion, so
       ``thd`` read -30.1 to -33.5 dBc (found in building).
     - fatal
     - Stage-2 branches that step 2.2 times in conductance, switches of
       equal W/L times branch length, taps 100 mV apart. Same devices.
     - ``thd`` at every corner (``failure_vga_low_gain_thd.rst``).
   * - 26
     - Stage 1's common-mode loop had 30.5 degrees at ``slow_cold``: the
       800 kohm ``rhigh`` sense resistors put a pole near 9 MHz on the sense
       node (found in building).
     - serious
     - 400 kohm sense resistors in both stages, 60 kohm amplifier
       degeneration in stage 1, stage-1 top branch 5.5 um a side.
     - ``stability`` sections ``cm1lo`` to ``cm2hi`` at every corner
       (``failure_vga_cm_loop.rst``).
   * - 27
     - In the macro, the holding detector's TR rose 1.2 mV and its PK fell
       0.4 mV while the other detector reset: the comparator's input pairs
       coupled the reset step into the unbuffered hold nodes, and the mux
       output rippled 17.2 to 19.7 mV at 40 mVpp (found in building; the
       stored amplitude averaged -0.57 dB at typ, -0.95 dB at ``fast``).
     - serious
     - A unity buffer on every hold capacitor inside the detector loop; the
       comparator, the mux and both OTAs hang on the buffer outputs, and
       the mux followers are gone.
     - Whole-macro diagnosis and ``envelope`` at typ and ``fast``
       (``failure_det_hold_coupling.rst``). The trough buffer's offset
       after a reset at the slow corners was mended later with a two-stage
       trough buffer and a symmetric VRST follower
       (``failure_det_trough_reset.rst``).
   * - 28
     - At ``slow_cold`` 3 of 10 error-amplifier samples held a second
       operating point (gain 25 to 27 dB): the folds carried barely more
       than the tails, so an overdriven pair starved its fold node (found in
       the crossing runs).
     - serious
     - Tails fed from a replica of the fold reference, and a booster on each
       fold node that sources into it when its cascode's current falls to a
       few percent (the first F1 booster, keyed to the mirror's current,
       oscillated under overdrive and was replaced).
     - ``erramp`` with 10 samples at every corner: no second state, offset
       1.49 mV sigma at typ (``failure_erramp_fold_margin.rst``); at ``slow``
       with the auxiliary differential forced 0.5 V from the reference the
       pairs on the starved node keep only 0.06 to 0.07 V, listed.
   * - 29
     - On the extracted stages the main units gained up to 0.9 dB more at
       2 MHz than at DC, because couplings between the two sides of each
       unit's degeneration bridged stage 1's 318 kohm floor, while the
       auxiliary unit regulates at DC; the envelope rose by about 1 dB from
       40 to 630 mVpp at every corner (found in building).
     - serious
     - Degeneration nets kept two tracks and columns from the other side
       and the other chain, switches faced, auxiliary floor 8% shorter and
       first branch 6% longer in stage 1.
     - ``envelope`` and ``thd`` at every corner
       (``failure_vga_envelope_slope.rst``): typ -0.07 to +0.34 dB;
       40 mVpp at slow still -1.08 dB from the detector, listed.

   * - 30
     - Fast, 85 C: stage 1's crest device leaves saturation, -30.66
       (1.32 V) and -28.53 dBc (1.08 V) at the 630 mVpp gain.
     - serious
     - W/L 10 pair, lower taps, shorter top branch; stiff stage-2 ladder
       sources; step raised at low VCTRL.
     - ``thd_low_gain_hot``; ``ff_hot_low`` crossing
       (``failure_vga_stage1_hot_thd.rst``)
   * - 31
     - Slow: a +20 dB step at a detector reset's start settled in 712 ns;
       the gain loop crossed over at 0.89 MHz (400 mVpp).
     - serious
     - Lead capacitor across the auxiliary pair's degeneration; Miller
       capacitor 0.98 pF.
     - ``settle_up_crest`` (``failure_settle_up_phase.rst``)
   * - 32
     - Typ and fast at 85 C, 40 mVpp: the stored amplitude grows through
       each hold and the macro reads -1.33 and -2.80 dB.
     - serious
     - Open: hard-off cuts slowed the return at each crest
       (``failure_det_hold_hot.rst``).
     - ``envelope_40_hot``, listed

Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow, with a throw-away configuration that
includes ``signoff/harlev.toml`` and adds three corners: ``ff_hot_low`` (ff,
1.08 V, 85 C, ``bcs`` passives), ``ff_wcs`` (ff, 1.2 V, 27 C, ``wcs``
passives) and ``ss_bcs`` (ss, 1.2 V, 27 C, ``bcs`` passives)
(``signoff sim build/cross.toml BENCH --corner NAME [--at vcm=...]``).
The VGA figures are on the extracted stage cells except the ``slow_cold``
case at 0.75 V, which is schematic, and the ``thd`` and span figures of the
``slow`` case at 0.85 V and of ``ff_hot_low`` come from the cells of commit
fe83844
(``signoff sim signoff/harlev.toml BENCH --corner slow --at vcm=0.85`` and
``--corner fast --at vdd=1.08 --at temp=85``); the detector and error
amplifier are schematic. The VGA's common-mode cases come from ``thd``, ``bw`` and
``stage`` with ``--at vcm``; the detector's from ``peakdet`` (capture error
one period after a reset and growth over the hold, 40 and 630 mVpp); the
error amplifier's from ``erramp``, with 10 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Crossing
     - VGA (``thd`` 630 / 400 / 250 / 40 mVpp in dBc, ``bw``, span)
     - Detector (capture and growth, 40 / 630 mVpp, mV)
     - Error amplifier (offset, gain)
   * - ``slow``, 0.85 V
     - -45.9 / -36.4 / -42.2 / -39.4, 23.3 MHz (earlier cells), stage 1
       tops at 11.78 dB: 40 mVpp and span missed, listed as
       ``vga_slow_085``
     - +11.5 and -31.0, growth +0.9 and +15.3: missed (crest headroom
       and trough reset), listed. With the two-stage trough buffer:
       +1.2 and -27.4, growth +1.3 and +15.7
     - 0.21 mV at 0.85 V, 73.6 dB: met
   * - ``slow_cold``, 0.75 V
     - -40.1 / -51.2 / -46.2 / -79.3, 23.0 MHz, -5.26 and 15.10 dB: met
     - +21.3 and +7.8, growth +0.1 and +0.1: missed at 40 mVpp (the trough
       buffer's reset offset). With the two-stage trough buffer: +8.1 and
       +10.1, growth +0.1 and +0.1, TR 1.9 mV under VRST after the reset:
       missed, listed
     - Before finding 28: 1.31 mV, 90.2 dB nominal, and 3 of 10 samples
       held a second operating point. With the boosters on both fold
       nodes: 0.47 mV and 88.3 dB nominal, 86.4 to 90.2 dB over 10
       samples, no second state: met
   * - ``ff_hot_low``
     - -34.2 / -36.0 / -41.4 / -41.9, 28.0 MHz (earlier cells), -6.73
       and 12.19 dB: met
     - +7.5 and -22.8, growth +3.8 and +18.4: missed, listed. With the
       two-stage trough buffer: +7.6 and -21.5, growth +3.9 and +18.8
     - 0.52 mV, 65.3 dB: met
   * - ``ff_wcs``
     - -40.4 / -49.1 / -42.3 / -71.2, 24.3 MHz, stage 2 lowest gain
       -1.61 dB: span missed, listed as ``vga_ff_wcs``
     - +0.4 and +0.2, growth +1.1 and +0.1: growth at 40 mVpp missed
       With the two-stage trough buffer: +0.3 and +1.6, growth +1.2 and
       +0.0
     - 0.22 mV, 69.1 dB: met
   * - ``ss_bcs``
     - -41.3 / -44.4 / -39.9 / -61.9, 28.1 MHz, -6.82 and 13.13 dB: met
     - -0.8 and +2.4, growth +0.4 and +0.1: 630 mVpp capture missed
       With the two-stage trough buffer: +0.4 and +3.3, growth +0.2 and
       -0.2
     - 0.41 mV, 86.2 dB: met

Review of the detector's slow integrating path
----------------------------------------------

This review covers the slow integrating path of commit a98c4a3 and the
first-cut detector that the macro keeps (``cells/harlev_peakdet.spice``). It
was made by reading and by a few scratch runs, all on the schematic. The
runs were ``signoff sim signoff/harlev.toml peakdet --corner C`` at typ,
slow, slow_cold and fast (fast also at 85 C), and three scratch decks under
``build/`` that are not kept. The first is the detector part of
``benches/stability.sp`` with a 2 uA load added and the closed-loop gain
\|T/(1+T)\| printed at 2 MHz, run with plain ngspice on the header and
``.spiceinit`` of a ``signoff sim`` run folder. The second is ``peakdet``
with its reset moved 125 ns later, so that it ends at a zero crossing of the
input instead of at a crest. The third is a DC operating point of single
off devices at ``ff``, 85 C. No cell or bench was changed.

Static error and what the crest needs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The relation e * 2 pi fc >= I / C is right in substance. The hold capacitor
is the loop's only integrator, so the charging current I needs an error e
with I = Gm K e. Because Gm K, and with it fc, changes with the current, the
exact form is e = integral of dI / (2 pi C fc(I)) from 0 to I. Holding 4 uA
within 5 mV therefore needs an average crossover of 64 MHz. As a local
inequality it does not hold. At the operating point e * 2 pi fc * C / I is
1.10 (crest, 1 uA) and 0.65 (crest, 4 uA) at typ, 0.44 for the trough at
4 uA, because fc falls at high current.

.. list-table:: Detector loops of the first cut (scratch stability deck)
   :header-rows: 1

   * - Corner, loop
     - Load
     - Error, mV
     - fc, MHz
     - Margin, degrees
     - \|H\| at 2 MHz
   * - typ, crest
     - 0.1, 1, 2, 4 uA
     - -1.8, -13.7, -26.5, -59.6
     - 4.44, 6.33, 5.95, 3.44
     - 49.6, 51.6, 57.1, 73.2
     - 1.044, 1.013, 1.002, 0.928
   * - typ, trough
     - 0.1, 1, 2, 4 uA
     - 1.8, 12.4, 24.4, 60.0
     - 4.41, 6.01, 5.47, 2.33
     - 46.6, 53.4, 58.6, 70.8
     - 1.066, 1.012, 0.998, 0.891
   * - slow, crest
     - 0.1, 1, 2, 4 uA
     - -1.2, -16.1, -32.1, -73.8
     - 3.13, 4.59, 4.31, 2.41
     - 54.9, 54.8, 59.7, 75.0
     - 1.044, 1.015, 0.996, 0.862
   * - slow, trough
     - 0.1, 1, 2, 4 uA
     - 2.2, 15.5, 34.8, 164.9
     - 3.05, 3.99, 2.43, none
     - 50.7, 57.3, 66.0, none
     - 1.097, 1.017, 0.945, 0.006

No row asks for a static charging current of 4 uA. The figure is the slew of
a 630 mVpp input on the hold capacitor, C A omega = 2.01 pF times 1.98 V/us,
which is 4.0 uA at a zero crossing of the input and falls to zero at the
crest. It falls by 50 nA for every nanosecond closer to the crest, so over
the last loop time constant (about 30 ns) the loop carries under 1.5 uA. Two
things follow. The charger must slew at least 4 uA with some margin at every
corner, so that the steep edge leaves the loop in its linear range. The
error at the crest is then set by the closed-loop response at 2 MHz at
charging currents of 0.1 to 2 uA, not by the static error at 4 uA. A loop
that only charges keeps any overshoot, so \|H\| above 1 is stored. The error
budget's 0.15 dB for detector capture allows about 2.7 mV a side at 630 mVpp,
which is \|H\| within 1 +- 0.017.

The first cut shows this. At typ its static error at 4 uA is 60 mV, yet
``peakdet`` stores a 630 mVpp input within +1.80 mV (+0.05 dB) one period
after release. The crest overshoots by 2.3 mV, which is 1.5% of the 157.5 mV
crest and matches \|H\| of 1.01 to 1.04 at 0.1 to 1 uA.

.. list-table:: Capture of 630 mVpp by the first cut (``peakdet``, schematic)
   :header-rows: 1

   * - Corner
     - PK and TR slew, V/us (input 1.97)
     - PK above crest, TR above trough, mV, second crest
     - ``cap_err_630_mv``
     - Cause of the error
   * - typ
     - 3.21, 2.03
     - +2.3, +0.3
     - +1.80
     - peaking at 0.1 to 1 uA
   * - fast
     - 3.90, 2.78
     - +2.9, -2.5
     - +5.07
     - peaking, margins down to 37.5 degrees at 10 nA
   * - slow_cold
     - 2.75, 1.45
     - +3.2, -4.9
     - +7.82
     - peaking, and the trough slews under the input
   * - slow
     - 2.57, 1.30
     - -7.1, +3.4
     - -14.96
     - crest pair out of headroom (finding 12); trough out of range
   * - slow, 0.70 V common mode
     - 2.67, 1.27
     - +0.8, +5.0
     - -4.49
     - trough out of range only

The crest at ``slow`` captures within 0.8 mV once the common mode is 0.70 V
(``--at vcm=0.7``), so its miss at 0.80 V is headroom, not loop speed. The
trough loop's real fault is range. Its OTA output drives the discharger gate
directly, the OTA is accurate only up to about VDDA - 0.4 V, and SN on the
40 kohm ``rppd`` rises to 0.49 V at 4 uA at ``slow``. The loop then has no
gain (\|T\| at DC -28 dB) and the trough slews at 1.30 V/us against the
input's 1.97 V/us. The static 4 uA regulation is therefore not a
requirement, but the slew of 4 uA in the linear range is, and the trough
misses it at ``slow`` and ``slow_cold``.

The slow integrating path
~~~~~~~~~~~~~~~~~~~~~~~~~

A slow integrating path is not the right cure. The error a peak detector
sees is one-sided. For most of each period the input lies below the stored
crest, by up to 20 mV a side at 40 mVpp, so any integrator of IN - FB winds
to its off rail in every hold and must come back at each crest. One fast
enough to come back within a crest moves within every period and adds AM.
The integrator of a98c4a3 slews 1.7 V/us and took the closed-loop THD at
40 mVpp from -43.4 to -39.2 dBc (limit -40) at typ. One slow enough to add
no AM is inert in every transient the rows measure. It then serves only the
DC load of the stability bench, which the macro never has.

If it is built again all the same, the next attempt must meet these:

.. list-table::
   :header-rows: 1

   * - Item
     - Requirement
     - Figure behind it
   * - time constant
     - output moves under about 1 mV a period, since a weak-inversion
       injection changes by 3 to 4% per mV
     - at -20 mV a weak-inversion pair passes 29% of its tail, so a 0.15 pF
       Miller capacitor allows a tail of about 1 nA, and the integrator then
       takes about 75 us to leave its rail
   * - state under RST and PD
     - switches that pull the second stage's input and the output to the
       injection's off rail while RST or PD is high
     - with the bias off, the integrator's nodes float and ``agc`` found no
       power-down operating point. The cell has no PD port, and the
       ``d_cosim`` benches hold RST low at the operating point, so RST alone
       is not enough
   * - AM within a period
     - no measurable change of the closed-loop THD at 40 mVpp
     - the first cut reads -43.4 dBc at typ and -34.5 dBc at ``slow``, so
       the row has no room for it
   * - hold leakage at ``fast``, 85 C
     - every injection device off past VSG = 0, or its node held by a
       release that has tripped
     - at VSG = 0 a 2u/1u PMOS passes 0.30 nA (DC operating point, ``ff``,
       85 C). While the crest release has not tripped, which is the case at
       40 mVpp (``failure_det_hold_hot.rst``), the crest injection's 1:2
       mirror sinks 0.6 nA a channel through the charger mirror, 1.2 nA on
       the capacitor or 0.52 mV over an 875 ns hold against 0.5 mV. a98c4a3
       grew 5.01 mV against 3.35 mV, with the SN change included

Note that the trough's range at 4 uA in a98c4a3 came with the PMOS
injection into the discharger gate, which sources from VDDA and is not
bound by the OTA's output ceiling, rather than with the integration itself.

Alternatives within the plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Option
     - Effect on the rows
     - Verdict
   * - larger charger mirror ratio
     - raises slew and fc by the ratio. The margins at 0.1 uA (46.6 degrees
       at typ, 38.0 at ``slow_cold``) fall as fc nears the buffer's pole.
       The trough gate must still reach SN + VGS, so the range is not fixed
     - not taken
   * - larger OTA tail, class-AB output
     - a class-AB output adds slew without moving fc, which is the right
       shape. A sense path for the large-signal current costs devices, and
       the folded cascode's fold nodes are held by the cascodes, so they
       cannot serve as that sense
     - later, if the slew is still short
   * - voltage-output OTA with a bounded-gm charger
     - the bounded-gm charger is the first cut's current mirror. Driving it
       from a voltage output adds the OTA's output node as a second
       integrator, which gave 1.4 MHz and 0.5 V/us (finding 22)
     - not taken
   * - buffer compensation
     - the buffer costs about 10 degrees at 0.1 uA. Lifting its pole cuts
       the peaking that stores +2.9 and +3.2 mV at ``fast`` and
       ``slow_cold``
     - second step
   * - first cut with a wider trough OTA range
     - same Gm, K and poles, so the margins at 0.1 to 2 uA stay. The trough
       gate reaches about VDDA - 0.2 V, enough for 4 uA at every corner
     - build next

Build next the first cut with the trough channel's range opened and the
crest's headroom fixed. These are the first sizes, and the voltages in the
right-hand column are hand estimates.

.. list-table::
   :header-rows: 1

   * - Part
     - First size
     - Reason
   * - OTA fold sources, both channels
     - 40u/2u ng=4 from ``PBL``, weak inversion at 5 uA
     - fold drains within 0.15 V of VDDA, as in the crest buffer (finding 12)
   * - OTA cascodes, both channels
     - 10u/1u from ``PCL``
     - OTA output ceiling about VDDA - 0.2 V, 0.88 V at ``slow``
   * - trough OTA output mirror
     - simple 2u/4u pair, no cascode
     - output floor about 0.1 V hot, so the discharger gate sits 0.15 V
       under SN in hold (0.19 nA per 1u/1u at ``ff``, 85 C)
   * - SN
     - the flipped voltage follower of a98c4a3 set near 0.25 V, 10 uA
     - SN moves under 20 mV at 4 uA against 0.27 V on the ``rppd``
   * - discharger mirror
     - unchanged (0.5u/1u, 1u/1u, 1.5u/1u shunt)
     - gate at 4 uA about 0.69 V at ``slow`` and 0.8 V at ``slow_cold``,
       under the 0.88 V ceiling

The cost is about 12 uA a detector. Run the ``stability`` loops at
``slow_cold`` and ``fast`` first, then ``peakdet`` at every corner. The
crest's hold-off at 85 C (the release trips only at the 1 uA standing
current, ``failure_det_hold_hot.rst``) is not fixed by any option here and
stays open.

Bench gates
~~~~~~~~~~~

The 5 mV gate of ``stability`` tests static regulation at a DC load, which
no row asks for. The locked row asks for 45 degrees on each detector loop,
and the margin means something only where the loop is in its linear range.
Of the cases the gate fails, two are real faults and the rest are not.

.. list-table::
   :header-rows: 1

   * - Case
     - Gate
     - Loop gain at DC
     - Real fault
   * - trough at 4 uA, ``slow`` and ``slow_cold``
     - fails (165 mV at ``slow``)
     - -28 dB at ``slow``
     - yes, no range for the 630 mVpp slew
   * - crest at 1 nA, ``slow``
     - fails (+7.6 mV)
     - 75 dB
     - yes, the hot chargers pass more than 1 nA in hold
   * - crest and trough at 1 and 4 uA, every corner
     - fails (12 to 74 mV)
     - 27 to 57 dB at typ, margins 46.8 to 75.0 degrees over the corners
     - no

The gate should test what the rows need: at each load the loop gain at DC
above a floor (for example 20 dB) with the OTA output inside its range, and
in ``peakdet`` the capture of 630 mVpp at every corner, crest and trough
apart. Such a gate still fails the two real faults. Keep the present gate
until it is replaced.

The hold window of ``peakdet`` (3.625 to 3.995 us) is 370 ns of the 875 ns
hold that ``det_hold_hot`` names. At ``fast``, 85 C it reads 3.35 mV, which
at the same rate is 7.9 mV over the whole hold. The amplitude at the end of
the hold is 10.3 mV (3.6 dB) above the input, because the capture figure at
3.625 us (+6.93 mV) already holds the growth of the first period. The window
also holds a crest every 250 ns, so where the capture is short its figure is
capture, not leakage (+7.42 mV at 630 mVpp at ``slow``). Take the figure as
the stored amplitude at the end of the hold against the input, and take the
leakage from a hold in which the input amplitude steps down about 10% after
capture, scaled to 875 ns.

The release phase matters too. Every refresh in the macro benches ends at a
crest of the input, because ``benches/sources.inc`` locks the 2 MHz tone to
the 4 MHz clock and each refresh ends on a falling clock edge. Only the
first release after power-down falls on a rising edge, at a zero crossing.
``peakdet`` also releases at a crest. There the
630 mVpp loop then slews from a large error, meets the falling input, and
meets the next crest with under 0.5 V/us, so the 4 uA tracking case is not
run. With the reset ending at a zero crossing, ``det_capture_40`` at typ
reads +2.03 mV (+0.84 dB, limit 0.2 dB) against -0.15 mV. PK ends 0.8 mV
above the crest and TR 1.1 mV below the trough, and 630 mVpp reads
+4.05 mV. At ``slow`` 40 mVpp reads +4.84 mV. Run the detector bench at
both release phases.
