Error amplifier: fold margin at slow_cold (open)
================================================

Failure
-------

At ``slow_cold``, 3 of 10 mismatch samples of the error amplifier settle
at a second operating point: VCTRL stands at 0.71 to 0.93 V in place of
0.6 V, the DC gain falls from about 95 dB to 25 to 27 dB, and the bench
reads 11 to 33 mV of offset at 0.80 V common mode and 55.6 mV at 0.85 V
(``signoff sim build/cross.toml erramp --corner slow_cold --samples 10``,
schematic, samples 2, 4 and 6; the nominal run reads 0.43 mV). The
samples at typ do not show it, and no locked row samples the amplifier at
``slow_cold``, so CI does not see it. It was found by DC operating points
and was not reproduced in a transient.

Cause
-----

The folding sources carry barely more than the pair tails. From the
nominal operating point, the cascoded mirror carries 0.96 uA at typ (the
design value is 2.5 uA) and 0.08 uA at ``slow_cold``: the tails come from
the PB line through a MOS mirror, the folds from a resistor ratio, and the
two drift apart over the corners. An overdriven auxiliary pair then asks
more of its fold node F1 than the fold gives. F1 falls until the pair
itself leaves saturation (sample 6: F1 0.479 V, its source 0.435 V), the
tail current moves to the other side and drags F2 down with it, and the
cascode feeding the mirror's input turns off (G1 0.047 V). The first
stage's output O1 can then rise only to 0.495 V, below the 0.503 V that the
output stage needs to pull VCTRL down, so the state holds itself.

Attempt
-------

Folds at 20 uA (8.3 kohm source resistors, cascodes and mirror scaled to
10 uA at their old densities) removed the second state in all 10 samples
at ``slow_cold`` (offset -5.8 to +5.1 mV, gain 68.6 to 71.7 dB) and at typ,
but raised the offset to 3.45 mV sigma at typ against 2.44 mV, because the
mirror's current mismatch grows with its current while the pairs'
degenerated Gm stays the same (``signoff sim signoff/harlev.toml erramp
--corner typ --samples 10`` on a branch, schematic). It was not taken.

Fix
---

Not built. The tails and the folds need one reference, so that their
ratio holds at every corner, and a fold margin above a full tail plus the
reference pair's share without more current in the mirror, for example a
clamp on each fold node that conducts only when the node falls.
