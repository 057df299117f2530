Trough loop without range at 4 uA and 1.08 V (open)
===================================================

The ``stability`` bench loads each detector loop with DC currents from
1 nA to 4 uA. At slow and slow_cold (1.08 V) the trough loop with a 4 uA
load has no unity-gain crossover, so no margin exists and the row fails.
The crest loop and the trough loop up to 1 uA read 56 degrees or more there
(``signoff run signoff/harlev.toml -j 8``, schematic).

Cause
-----

The discharger's sources sit on SN, raised about 0.2 V by a 5 uA PMOS
source into 40 kohm of ``rppd``, so that an off discharger leaks little in
hold. The discharge current flows into the same node: at 4 uA SN rises by
about 0.16 V, and the trough OTA must lift the discharger gate above its
upper range of about VDDA - 0.4 V. The loop then saturates. A capture at
630 mVpp asks for about this current, so the trough is slew-limited there
at the 1.08 V corners.

Fix
---

Not fixed. A stiffer SN (a diode-connected NMOS in place of the resistor)
or a wider discharger mirror would each lower the gate voltage that 4 uA
needs; both change the trough loop's margin at low currents and must be
run through the ``stability`` and ``peakdet`` benches again.
