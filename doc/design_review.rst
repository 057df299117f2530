Design review
=============

The plan was reviewed twice by reading, before any simulation. Each finding
below came with a failing case from the plan's own numbers, and the circuit
carries the fix. The right-hand column names the bench or test that covers
it and its figure at the typical corner. Unless a row says otherwise, the
figures come from the schematic, in one whole run of
``signoff run signoff/harlev.toml -j 8``; the crossing runs were made with
``signoff sim``.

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
       PK - TR about the input common mode through two followers. The error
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
     - Each detector loop is measured with a DC load on PK or TR of 1 nA,
       10 nA, 100 nA, 1 uA and 4 uA, both mux followers are measured, the
       VRST follower with 0, 4 and 8 pF, and the gain loop at seven input
       levels. Every margin is printed as ``pm_deg``.
     - ``stability`` at typ: 54.6 to 89.6 degrees over 22 loops. Lowest:
       trough loop at 100 nA (54.6 degrees), VRST follower with no
       capacitor (55.1 degrees). The gain loop reads 86.9 to 89.6 degrees
       (``failure_gain_loop_bench.rst``). At slow and slow_cold the trough loop
       with a 4 uA load has no crossover, because the raised trough source
       leaves its OTA no output range at that current. The trough loop also
       reads 26.4 and 34.5 degrees at 1 and 10 nA at slow_cold, and 40.2
       degrees at 10 nA at fast; listed.
