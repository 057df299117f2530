Detector hold nodes disturbed by their gate loads
=================================================

Each detector now has a unity buffer per hold capacitor inside its loop. The
charger mirrors of the first cut charge the 2 pF hold nodes HP and HT, the
buffers drive PK and TR, and both OTAs of a channel take their feedback from
the buffer output. The comparator, the mux and, through the mux, the
auxiliary VGA load PK and TR only. The mux followers are gone, and the
transmission gates pass the buffered outputs straight to the auxiliary VGA.
The port lists of ``harlev_peakdet`` and ``harlev_mux`` are unchanged, and
the mux's NB, NC, PB and PC are no longer used inside it.

Disturbance
-----------

Without buffers, the holding detector's TR rose by 1.2 mV and its PK fell by
0.4 mV in the 125 ns after the other detector's reset began, while INP rose
toward its crest. It recovered only at the next crests. The mux output then
rippled between 17.2 and 19.7 mV at 40 mVpp, and the ripple reached the gain
as AM (closed-loop THD of -32.0 dBc at typ).

Path
----

You can find the path from a probe deck with two detectors, the comparator,
the mux and 0.5 pF on the mux outputs. It puts a 0 V source in every branch
that touches the hold nodes of the holding detector and integrates each
branch's current over the 125 ns (``build/scratch/probe.sp``, which is not
kept, run by ``signoff sim`` at typ, 40 mVpp, schematic). The charge of each
branch is given as the voltage that it moves on 2 pF.

.. list-table::
   :header-rows: 1

   * - Branch
     - TR, other detector resets
     - TR, no reset
     - PK, other detector resets
     - PK, no reset
   * - comparator input
     - +1.47 mV
     - +0.01 mV
     - -0.58 mV
     - -0.04 mV
   * - OTA feedback gate, INP channel
     - +0.20 mV
     - +0.34 mV
     - +0.38 mV
     - +0.34 mV
   * - OTA feedback gate, INN channel
     - -0.44 mV
     - -0.29 mV
     - -0.24 mV
     - -0.28 mV
   * - chargers, reset switches, mux gate
     - under 0.04 mV
     - under 0.04 mV
     - +0.22 mV (charging at the crest)
     - +0.15 mV
   * - total move
     - +1.22 mV
     - +0.07 mV
     - -0.22 mV
     - +0.12 mV

The comparator carries most of it. When one detector resets, its stored
amplitude collapses, the comparator's input pairs steer, and the charge of
the pair on the holding detector's node moves with the tail and the drain
swing. The OTA feedback gates couple the input swing too, by about 0.3 mV an
OTA, but the INP and INN channels cancel each other to within 0.25 mV.

Fix
---

The buffers take every gate off the hold nodes. Only each buffer's own
10u/1u input device remains on a hold node, and its source follows the node.

.. list-table::
   :header-rows: 1

   * - Cell
     - Topology
     - Current at typ
   * - ``harlev_peakdet_buffer_crest``
     - folded-cascode NMOS pair, PMOS follower with its well on PK
     - 5 uA fold, 12 uA follower
   * - ``harlev_peakdet_buffer_trough``
     - NMOS pair with a PMOS mirror, output on the FB device
     - 16 uA
   * - ``harlev_peakdet_bias``
     - weak-inversion gate line PBL, cascode gate PCL with its diode 0.15 V under VDDA
     - 3 uA

The crest buffer's fold sources run in weak inversion from PBL, so that the
pair keeps 0.19 V of drain-source voltage at a 1.007 V crest at ``slow``. The
tree's PB and PC left it 39 mV. The trough buffer reaches 0.59 V at
``slow_cold``, where a PMOS follower would need its gate near 0.1 V.
Offsets of both buffers lie inside the loop. The trough shunt diode was
widened from 1 um to 1.5 um, which takes back 3 degrees of the trough loop's
margin at 100 nA.

Results
-------

Every figure is schematic, from ``signoff sim`` runs in this worktree. The
whole-macro figures come from copies of the ``agc_rtl`` fixture that save
the detector nodes (``d40``, ``d630``, 5 us, ``.option chgtol=1e-14
reltol=1e-3``), averaged over the last 1 us. The envelope runs used
``benches/envelope.sp`` with ``reltol=1e-3`` added to its ``.option`` line.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - With buffers
   * - stored amplitude against input, 40 mVpp (typ, fast, slow_cold)
     - -0.57, -0.95 dB, not run
     - +0.16, +0.70, +0.57 dB
   * - stored amplitude against input, 630 mVpp (typ, fast, slow_cold)
     - -0.33, -0.24 dB, not run
     - +0.07, +0.15, +0.24 dB
   * - output at 40 mVpp (typ, fast, slow_cold)
     - +0.83, +1.32 dB, not run
     - -0.06, -0.70, -0.53 dB
   * - mux amplitude at 40 mVpp, minimum to maximum (typ)
     - 17.2 to 19.7 mV
     - 19.68 to 20.63 mV
   * - fresh capacitor one period after its reset, 40 mVpp, input 19.9 mV
     - 12 to 16 mV (typ, fast)
     - 19.8 to 20.0 mV (typ), 21.5 mV (fast), 21.1 to 22.4 mV (slow_cold)
   * - ``envelope`` (typ, fast)
     - +0.61 to +0.84, up to +1.32 dB
     - -0.06 to +0.48, -0.88 to +0.34 dB
   * - closed-loop THD at 40 mVpp (typ, fast), limit -40 dBc
     - -32.0, -24.5 dBc
     - -43.9, -46.0 dBc
   * - closed-loop THD at 630 mVpp (typ, fast), limit -34 dBc
     - -30.3, -30.2 dBc
     - -31.8, -31.3 dBc
   * - ``det_capture_40``, ``det_hold_40`` at typ, limit ±0.2 dB
     - -0.33, -0.01 dB
     - -0.07, +0.18 dB
   * - ``det_hold_hot``, fast at 85 C, limit ±0.5 mV
     - 3.43 mV
     - 3.35 mV
   * - ``det_comp_hysteresis`` at typ
     - 3.15 mV
     - 3.15 mV
   * - ``active_current`` at typ
     - 0.517 mA
     - 0.572 mA

The ``peakdet`` bench at the other corners reads capture errors at 40 mVpp of
+3.95 mV (``slow``), +18.5 mV (``slow_cold``) and +0.83 mV (``fast``). The
cause is the trough buffer's systematic offset, which sets where TR starts
after a reset: -1.7 mV from VRST at typ, +4.3 mV at ``fast``, -9.9 mV at
``slow`` and -10.5 mV at ``slow_cold``. At the cold and slow corners TR starts
at or below the 40 mVpp trough, so the trough never captures. The pair's
input-side drain sits at VDDA less the mirror's VSG, about 0.6 V at 1.08 V,
against 0.8 V on the output side. A narrower FB device (0.8 of the input
device) moved every residue by about +15 mV (+14.6 mV at typ, +17.8 mV at
``fast``), and the fresh trough then started too high to capture in one
period at ``fast`` and ``slow_cold`` (+3.9 mV). The trough buffer needs a
drain on its input side that follows the output, or a reset that sets TR
rather than HT.

``stability`` gives the detector loops, with their buffers, the margins
below in degrees (1 nA, 10 nA, 100 nA, 1 uA, 4 uA), from
``signoff sim signoff/harlev.toml stability --corner C``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crest
     - Trough
   * - typ
     - 89.1, 75.7, 49.6, 51.6, 73.1
     - 84.4, 56.9, 46.6, 53.3, 70.7
   * - fast
     - 87.3, 58.5, 44.5, 47.0, 70.7
     - 76.7, 37.5, 43.7, 47.9, 68.8
   * - slow
     - 89.6, 83.6, 54.9, 54.8, 75.0
     - 87.7, 66.2, 50.7, 57.3, no crossover
   * - slow_cold
     - 62.4, 36.9, 41.9, 48.9, 73.9
     - 28.2, 37.8, 38.0, 46.8, no crossover

Every run fails, as the bench now requires, because some loops do not
regulate at their operating point. At typ PK and TR sit 13.7 and 12.4 mV
from IN at 1 uA and 59.6 and 60.0 mV at 4 uA. That is the first cut's static
error I/(Gm K) of the current-output OTA near its 3.5 uA tail. At ``slow``
the crest loop at 1 nA also sits 7.6 mV above IN, because the hot chargers
pass more than the 1 nA load.

Open
----

- The trough buffer's reset offset at ``slow`` and ``slow_cold`` (above),
  since mended (``failure_det_trough_reset.rst``).
- ``det_hold_hot``: the chargers stay on in hold at ``fast`` and 85 C
  (9.2 nA crest and 7.3 nA trough), as in ``failure_det_hold_hot.rst``. The
  buffers do not change that.
- The detector loops at 1 uA and 4 uA do not regulate within 5 mV, and the
  margins fall to 37.5 degrees at ``fast`` (trough, 10 nA) and to 28.2
  degrees at ``slow_cold`` (trough, 1 nA), against 26.4 degrees there before
  the buffers.
- The active current is 55 uA above the first cut. The four buffers and the
  crest-buffer bias take 72 uA, and the followers freed about 20 uA.
- Not run with the buffers: ``steps``, ``wake``, ``mismatch``, ``agc`` and
  the ``envelope`` at ``slow`` and ``slow_cold``.

Trough buffer offset after a reset
----------------------------------

The trough buffer's offset is input dependent, because its input device
nears triode as IN rises toward X. A DC sweep of the buffer alone (scratch
deck, schematic, IN at 0.79 V) gives these offsets, TR - HT in mV:

.. list-table::
   :header-rows: 1

   * - Buffer
     - slow
     - slow_cold
     - typ
     - fast
   * - first cut, pair 10u/1u, mirror 20u/1u
     - -9.3
     - -9.8
     - -1.1
     - +4.8
   * - pair 20u/2u, mirror 40u/1u
     - -5.5
     - -7.0
     - +0.7
     - +5.1
   * - the same with the FB device at 0.9 of the input device
     - +3.2
     - -0.3
     - +8.2
     - +11.4

The last one, with the slow-path detector of ``failure_det_regulation.rst``
(``signoff sim signoff/harlev.toml peakdet --corner C``, schematic), moved
TR after a reset to -0.9 mV from VRST at ``slow_cold`` (first cut
-10.5 mV), but the 40 mVpp capture error there stayed +8.8 mV, so another
fault holds the trough at that corner. At typ TR started 7.8 mV above VRST
and ``det_capture_40`` fell to -0.27 dB with a 3:1 crest shunt (-0.53 dB
with the FB device at 0.95), because the trough did not come down within
one period. The buffer was left as it was then; a two-stage trough buffer
and a symmetric VRST follower later mended the reset level at every corner
(``failure_det_trough_reset.rst``).
