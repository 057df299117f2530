Detector loops at microampere charging currents
===============================================

In the first-cut detector the OTA's output current, through the charger
mirror, is the only thing that sets the charging current, and the hold
capacitor is the loop's only integrator. The loop therefore needs a static
error e = I / (Gm K) to pass a charging current I, where Gm K is the product
of the OTA's transconductance and the mirror's current gain, and its
crossover is Gm K / (2 pi C). For every such loop

    e * 2 pi fc >= I / C

so regulating 4 uA into 2 pF within 5 mV needs a crossover of at least
64 MHz, far above the buffer's poles. The stability bench's figures agree:
PK and TR sit 12 to 16 mV from IN at 1 uA and 43 to 74 mV at 4 uA at every
corner. No choice of sizes, bias current or compensation closes this. The
loop needs a second integrator, and that is a change of structure.

Attempt: a slow integrating path
--------------------------------

Each channel got an integrator on its own IN and FB, which adds current to
the charger mirror in parallel with the OTA (proportional plus integral
control). It was built as commit a98c4a3, which was then taken back; that
commit is not in this history (``doc/design_review.rst``, Run records). Its
parts:

.. list-table::
   :header-rows: 1

   * - Part
     - Circuit
     - Current
   * - integrator, one per channel
     - NMOS pair 1u/16u, PMOS mirror 4u/16u, PMOS second stage 2u/4u, 0.15 pF
       Miller capacitor; output falls while IN is above FB (crest) or below
       it (trough)
     - 0.5 uA
   * - crest injection
     - PMOS 2u/1u from the integrator output into a 1:2 NMOS mirror that
       sinks from OP
     - 0 in hold
   * - trough injection
     - PMOS 4u/1u from the integrator output into the discharger's gate
     - 0 in hold
   * - trough source SN
     - flipped voltage follower at the replica's I*R (5 uA through 56 kohm),
       in place of the 40 kohm ``rppd``, so that SN moves under 20 mV at
       4 uA
     - 10 uA

The integrator rails off in hold, so it adds no charge between crests.

Every figure below is schematic, from a scratch deck that holds only the
detector part of ``benches/stability.sp`` (``crest_loop``, ``trough_loop``,
their instances and the detector parts of ``.control``), run with plain
ngspice on the header, options and ``.spiceinit`` of a ``signoff sim`` run
folder. The figures are the error PK - IN or TR - IN at the operating point
in mV, for charging currents of 1 nA, 10 nA, 100 nA, 1 uA and 4 uA.

.. list-table::
   :header-rows: 1

   * - Step
     - Result
   * - one-stage integrator (0.2 uA, 0.34 pF to VSS) driving an NMOS at OP
     - the crest rails: an NMOS pair's output cannot fall below its tail
       node, about 0.5 V, so the NMOS never turns off (PK 395 mV high at
       typ)
   * - one-stage integrator, 4u/8u pair, PMOS injection
     - at 4 uA within 2 mV at typ, slow_cold and fast, but -9.2 mV (crest)
       and +7.9 mV (trough) at slow; at 1 nA up to +7.9 mV: a gain near 100
       cannot move the injection over four decades of current
   * - two-stage Miller integrator
     - within 0.1 mV from 100 nA to 4 uA at every corner; at 1 nA the OTA
       alone sets the error (below)
   * - cascode standing current 0.3 uA in place of 1 uA
     - crest at 1 nA, slow, from +7.6 to +1.1 mV, but the crest margins fall
       to 41 degrees at 1 and 10 nA at fast, and at slow_cold the operating
       point at 1 and 10 nA is not found (PK 275 mV high); dropped
   * - the integrator with the 40 kohm ``rppd`` source kept
     - the trough at 4 uA keeps 11.9 degrees at slow and sits 55.6 mV off at
       slow_cold, so the follower-held SN stays
   * - crest shunt 3:1, trough shunt 11:1
     - every margin at or above 45 degrees except the trough at 100 nA at
       slow_cold (42.4 degrees), but ``det_capture_40`` at typ reads
       -0.27 to -0.31 dB; with a 2:1 crest shunt -0.22 dB; dropped

Figures of the last cut (commit a98c4a3, first-cut shunts):

.. list-table::
   :header-rows: 1

   * - Corner
     - Crest error, mV
     - Trough error, mV
     - Crest margin, degrees
     - Trough margin, degrees
   * - typ
     - 2.97, 0.43, -0.03, -0.04, -0.06
     - -1.17, -0.09, 0.03, 0.05, 0.06
     - 89.1, 75.7, 50.1, 54.8, 64.5
     - 84.2, 55.3, 46.8, 58.2, 67.8
   * - slow
     - 7.64, 2.29, 0.00, -0.05, -0.08
     - -2.76, -0.74, 0.02, 0.05, 0.08
     - 89.5, 83.6, 55.0, 58.3, 68.9
     - 88.3, 66.6, 50.2, 61.1, 69.1
   * - slow_cold
     - 0.05, 0.00, -0.01, -0.02, -0.04
     - 0.00, 0.01, 0.01, 0.02, 0.04
     - 62.3, 37.0, 42.4, 51.9, 62.7
     - 26.9, 36.9, 40.1, 55.3, 64.1
   * - fast
     - 0.21, -0.04, -0.04, -0.05, -0.06
     - -0.17, 0.03, 0.04, 0.05, 0.06
     - 87.3, 58.5, 45.6, 49.8, 59.1
     - 69.8, 32.8, 44.9, 53.9, 62.3

Every loop then regulates within 5 mV except the crest at 1 nA at slow
(+7.6 mV, the hot chargers, ``failure_det_hold_hot.rst``), and the trough
at 4 uA has a crossover at every corner. The margins below 45 degrees are
those of the first cut, from 1 to 100 nA at slow_cold and at 10 nA at fast,
where the trough now reads 32.8 degrees against 37.5.

Why the cell went back
----------------------

.. list-table::
   :header-rows: 1

   * - Run (schematic, commit a98c4a3)
     - Result
     - First cut
   * - ``signoff sim signoff/harlev.toml agc --corner typ``
     - no value: the power-down operating point is not found (gmin and
       source stepping fail), because the integrators' nodes have no DC
       path while the bias is off
     - 431 mVpp
   * - ``signoff sim signoff/harlev.toml envelope --corner typ``
     - -0.18 to +0.99 dB; closed-loop THD -39.2 dBc at 40 mVpp (limit -40)
       and -40.5 dBc at 630 mVpp
     - -0.05 to +0.98 dB, -43.4 dBc at 40 mVpp
   * - ``peakdet --corner fast``, 85 C
     - growth 5.01 mV over the hold; the trough gate rests 12.8 mV above SN
       and the dischargers pass 15.9 nA
     - 3.35 mV, 7.3 nA
   * - ``peakdet --corner typ``
     - ``det_capture_40`` -0.09 dB, ``det_hold_40`` +0.15 dB
     - -0.07, +0.18 dB

The integrator slews 1.7 V/us on its 0.25 uA, so it moves within each
crest at 40 mVpp and its injection adds AM. A longer time constant (a
smaller tail or a larger Miller capacitor) keeps the 4 uA regulation, since
that is DC, and is the next step. The integrators also need a defined
state while PD or RST is high, for example a switch that pulls the second
stage's input low during RST. The follower-held SN sits about 0.2 V at every
corner, but it must sit near 0.35 V hot for the off dischargers to stay
under 0.25 nA, which the trough's drive at slow_cold then has to allow.

The slow path changes the detector's structure beyond the architecture's
"no release circuit" plan, so it goes to a review before it is built again.

Attempt: wider OTA range and crest headroom
-------------------------------------------

This attempt keeps the first cut's current-mirror chargers and opens the OTA
output range, as the review of the slow integrating path proposes. It was
built as commit e5e73b4, which was then taken back with the stability bench;
that commit is not in this history (``doc/design_review.rst``, Run records).
Its parts:

.. list-table::
   :header-rows: 1

   * - Part
     - Circuit
     - Current
   * - OTA fold sources, every channel
     - 40u/2u ng=4 PMOS in weak inversion, 5 uA each
     - unchanged
   * - OTA cascodes, every channel
     - 10u/0.5u PMOS at the density of the PCL diode, gate about 0.15 V
       under VDDA
     - unchanged
   * - OTA bias, one per OTA
     - a PBL diode (8u/2u, 1 uA) and a PCL diode (2u/0.5u over 150 kohm of
       ``rppd``, 1 uA), because the channel cells have only the tree's bias
       ports
     - 2 uA an OTA
   * - trough OTA output mirror
     - wide-swing cascoded mirror as before (see below)
     - unchanged
   * - SN
     - the flipped voltage follower of a98c4a3 with 68 kohm in the reference;
       ``trough_loop`` in ``benches/stability.sp`` used the same follower
     - 10 uA in place of about 5 uA

The detector draws about 13 uA more. Two of the review's first sizes were
changed after a run. With 10u/1u cascodes the crest margins at
``slow_cold`` fell about 1 degree below the first cut's (36.2 against 36.9
degrees at 10 nA), and 10u/0.5u brings them back within 0.3 degrees. A plain
2u/4u trough mirror leaves the mirror device near triode where the
discharger gate sits at small currents (0.30 V at 1 nA, typ), so the OTA gain
falls there. ``peakdet`` at typ then read ``det_hold_40`` +0.50 dB (limit
0.2 dB) with a growth of 1.05 mV, and a 4u/4u mirror gave
``cap_err_40_mv`` -1.48 mV. The trough channel therefore kept the cascoded
mirror.

Every figure below is schematic. The detector figures come from
``signoff sim signoff/harlev.toml peakdet --corner C`` on the first cut
(``main``) and on e5e73b4. ``det_hold_hot`` is the same bench at 85 C. PK and
TR are read at 3.625 us against 0.80 V plus or minus half the largest
differential input between 3.2 and 3.7 us.

.. list-table:: Detector bench, first cut and attempt
   :header-rows: 1

   * - Corner
     - ``det_capture_40``, dB
     - ``det_hold_40``, dB
     - ``cap_err_630_mv``
     - PK above crest, TR above trough at 630 mVpp, mV
     - ``det_hold_hot``, mV
   * - typ
     - -0.066, -0.105
     - +0.184, +0.149
     - +1.80, +0.40
     - +2.1 and +0.3, +2.2 and +1.8
     - 2.13, 2.71
   * - slow
     - +1.572, +1.534
     - +1.905, +1.862
     - -14.96, -3.77
     - -11.5 and +3.5, +0.8 and +4.6
     - 0.93, 0.92
   * - slow_cold
     - +5.720, +5.792
     - +5.745, +5.811
     - +7.82, +2.80
     - +3.0 and -4.9, +2.9 and +0.1
     - 0.93, 0.92
   * - fast
     - +0.355, -0.310
     - +0.398, -0.240
     - +5.07, +2.06
     - +2.6 and -2.5, +2.3 and +0.3
     - 3.35, 7.00

The loop figures come from a scratch deck that holds the detector part of
``benches/stability.sp`` and reads every loop's gain at DC as well, run with
plain ngspice on the header and options of a ``signoff sim`` run folder and
the kit's ``.spiceinit``. At ``fast`` the deck found no operating point for
the first cut's crest at 1 nA and trough at 1 to 100 nA (gmin stepping
failed), so those cells have no figure.

.. list-table:: Detector loops, first cut and attempt
   :header-rows: 1

   * - Corner
     - Trough at 4 uA: error, mV
     - Trough at 4 uA: margin, degrees
     - Margins under 45 degrees
   * - typ
     - 60.0, 48.8
     - 70.7, 73.3
     - none, none
   * - slow
     - 164.9, 60.2
     - none (loop gain -27.9 dB), 75.6
     - none, none
   * - slow_cold
     - 116.3, 36.1
     - none (loop gain -25.7 dB), 70.1
     - crest 10 and 100 nA 36.9 and 41.9, trough 1, 10 and 100 nA 28.2,
       37.8 and 38.0; attempt 36.7, 41.7, 26.2, 39.4 and 42.6
   * - fast
     - 43.0, 38.1
     - 68.8, 71.3
     - crest 100 nA 44.5; attempt trough 10 nA 35.9

The 5 mV operating-point gate still fails at 1 and 4 uA for every loop at
every corner and for the crest at 1 nA at ``slow`` (7.5 mV), as in the first
cut.

Why the cell went back
~~~~~~~~~~~~~~~~~~~~~~

The trough now has range at 4 uA at every corner, the crest at ``slow``
captures within 1 mV, and the 630 mVpp capture improves at every corner. The
hot hold is worse, though: 7.00 mV against 3.35 mV at ``fast``, 85 C, and
2.71 mV against 2.13 mV at typ, 85 C. The trough dischargers pass 26 nA in
hold there against 7.3 nA. A probe of the 40 mVpp run at ``fast``, 85 C
(the same deck with the discharger gates, SN and the OTA nodes written out)
shows the cause. The follower holds SN at 0.141 V there, against 0.195 V on
the first cut's ``rppd`` (0.22 V at typ and 0.29 V at ``slow_cold``, from
the loop deck), and the OTA pulls the discharger gate no lower than 0.15 to
0.19 V, against 0.13 V in the first cut. The gate therefore rests 10 to
50 mV above SN, where the first cut reaches 65 mV under it. At the floor the mirror's
output device has left saturation (0.15 V across it), and the local PBL sets
the fold current at 6.9 uA instead of 5 uA (probe of the plain-mirror
variant), which raises the voltage that the output device needs.
Raising the follower's reference to 88 kohm (SN 0.34 V at ``slow_cold``,
where the trough gate at 4 uA then reaches 0.85 V) still left 6.63 mV. The
trough margins also fall by about 2 degrees at 1 nA at ``slow_cold`` (26.2
against 28.2 degrees) and at 10 nA at ``fast`` (35.9 against the 37.5
degrees of the first cut in the stability bench).

The next attempt needs an SN that stays near 0.2 V hot (for example the
first cut's ``rppd``, with a shunt device that only takes currents above
about 1 uA), a fold current that tracks the
tail, and a trough mirror that stays saturated down to about 0.1 V, for
example a wide mirror in weak inversion, whose offset must then be checked
against the offset budget. ``agc`` and ``envelope`` were not run on this
attempt.
