VGA auxiliary offset budget (open)
==================================

The auxiliary units set the stored amplitude that the loop regulates, so their offset
referred to A at 40 mVpp (A = 20 mV) counts in full. For each device of the two auxiliary
units the shift of the auxiliary output was simulated for 1 mV in series with its gate, or
for a 1% longer resistor, at the regulating VCTRL (0.7605 V, auxiliary gain 9.95), and
divided by that gain. The sigma comes from the kit's mismatch parameters (3.9 mV um for
NMOS and 2.2 mV um for PMOS threshold, ``rppd`` and ``rhigh`` sheet and width terms); the
current-factor terms are left out. Run: an operating-point script on the schematic at typ.

=====  ======  ==========  ===============  ========  ==============
Stage  Device  W/L, um     Shift of A       Sigma     Sigma of A, mV
=====  ======  ==========  ===============  ========  ==============
1      pair    60/3        0.89, 1.10 /mV   0.291 mV  0.258, 0.320
1      loads   0.5/94.3    1.59, 1.37 /%    0.301 %   0.477, 0.411
1      bleeds  32/4        1.22, 1.18 /mV   0.194 mV  0.238, 0.230
1      sinks   40/8        2.75, 2.47 /mV   0.218 mV  0.599, 0.539
1      sense   0.5/305     0.004 /%         0.167 %   0.001, 0.001
2      pair    14/1        0.45, 0.46 /mV   1.042 mV  0.472, 0.480
2      loads   0.5/83.5    0.36, 0.23 /%    0.320 %   0.116, 0.073
2      bleeds  32/4        0.21, 0.22 /mV   0.194 mV  0.041, 0.043
2      sinks   40/8        0.29, 0.24 /mV   0.218 mV  0.064, 0.051
2      sense   0.5/305     0.003 /%         0.167 %   0.001, 0.001
=====  ======  ==========  ===============  ========  ==============

The root-sum-square is 1.34 mV against about 0.4 mV for the auxiliary's share.

Cause and fix
-------------

Not fixed. The stage-1 sinks enter through half the degeneration at the 40 mVpp gain, and
the stage-1 loads through the whole I*RL, which the bleed range at ``fast`` keeps large.
The stage-2 pair is small to keep its gate load off stage 1. The next steps are larger
sinks and pair in the auxiliary unit's row, and a lower undegenerated gain, which trades
against the bleed range.
