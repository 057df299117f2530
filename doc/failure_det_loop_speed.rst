Detector loop: speed against phase margin
=========================================

The rebuilt detector described here, and in ``failure_det_hold_trough.rst``,
``failure_det_offset.rst`` and ``failure_det_crossings.rst``, was not taken
into the macro. With it ``agc`` read 606.78 mVpp at typ (limit 356.5 to
448.8 mVpp, ``signoff sim signoff/harlev.toml agc --corner typ``,
schematic), against 432.5 mVpp with the first detector, so the macro keeps
the first detector and its mux followers. The rebuilt netlist and its benches
are the second parent of the merge commit that brought these notes in
(commit c68d92e).

The detector drives each charger's gate straight from a folded-cascode OTA
and takes the feedback from the buffer after the hold capacitor. The charger
is a transconductance into the hold node, so the loop has two integrators
(the OTA's output node and the hold node) and needs a compensation zero. The
charger's gm spans more than three decades between the 1 nA and 4 uA cases of
the stability bench, and every compensation tried moves its second pole with
that gm. A loop fast enough to capture a 630 mVpp crest within 0.5 mV in one
period (a time constant near 5 ns) could not be made to hold 45 degrees over
that range.

Attempts, each at ``typ``, schematic, scratch decks under ``build/`` that use
the cells and the stability bench's loop subcircuits:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - 0.5 pF from the hold node into a separate common-gate current buffer at
       1 uA, stacked charger with a keeper
     - the buffer cut off while the OTA slewed; after each release the crest
       overshot by 110 mV (40 mVpp in)
   * - the same at 4 uA, 2 pF
     - a resonance near 15 MHz from the buffer's input pole (1/gm against
       the 2 pF), crest loop at 4 uA -35 degrees; at 0.5 pF with a 1 uA tail
       the bias mismatch of the current buffer moved the stored crest by
       -20 mV and the trough by -76 mV
   * - 0.5 pF into the OTA's own output cascode source, 1 uA tail
     - no standing offset; margins -8 to 69 degrees
   * - 2 pF into the OTA's cascode source, single 2u/1u PMOS charger (built)
     - margins 84, 43 and 74 degrees (crest, 1 nA, 100 nA, 4 uA) and 80, 75
       and 83 degrees (trough); loop crossover near 1.4 MHz and slew
       0.5 V/us, so capture is slow (below)

The built loop misses the capture rows: one period after a reset the stored
amplitude is -3.8 mV from the input at 40 mVpp, -28 mV at 160 mVpp and
-137 mV at 630 mVpp at ``typ`` (``signoff sim signoff/harlev.toml peakdet
--corner typ``, schematic).

A fix needs the charger's gm held within a narrow range, for example a
charger with local feedback that sets its current from the OTA's output
current, which is the current-mirror charger of the first cut, or a second
OTA stage whose output conductance tracks the charger. Either changes the
plan's "voltage output drives the gate directly", so it goes back to review.
