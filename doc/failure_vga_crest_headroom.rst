VGA stage-1 pair in triode at the crest (open)
==============================================

At the crest of a 630 mVpp input, one stage-1 input device carries the larger current. Its
source follows the gate up while its drain, the stage output, swings down.

Failure
-------

At ``slow`` (1.08 V), the drain-source voltage of that device falls to 21 mV at the crest, so
the device leaves saturation and stage 1 compresses. The main VGA gives -17.7 dBc at the
630 mVpp gain, against -34 dBc in the specification. At ``fast`` the same figure is
-41.3 dBc and at typ -42.0 dBc.

The drain-source voltage at the crest is about VDDA - I*RL - Vcm + VGS - (vin + vout)/2. With
VDDA = 1.08 V, Vcm = 0.80 V, VGS = 0.28 V and 0.26 V of combined swing, this leaves
0.2 V - I*RL, which is negative for the 0.32 V that the top gain needs. The plan's headroom
checks (the source nodes at the trough and the output common mode) do not cover this case.

Fix
---

Not fixed. Options that need a change of plan are a tail current that falls with the gain
(the low-gain end sets its gain by resistor ratio alone), or a lower input common mode for
the stage. Runs: the ``thd`` deck at ``slow``, schematic, ngspice ``fourier``.
