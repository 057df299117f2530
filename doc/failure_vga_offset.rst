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

Bandwidth resize
----------------

The bandwidth fix (``failure_vga_bandwidth.rst``) shrank three of these rows, and the
auxiliary unit follows the main one. Scaled by the square root of the area, not
re-simulated:

=====  ======  ==========  ========  ================
Stage  Device  W/L, um     Sigma     Sigma of A, mV
=====  ======  ==========  ========  ================
1      pair    30/1.5      0.581 mV  0.52, 0.64
1      bleeds  16/2        0.389 mV  0.48, 0.46
2      pair    12/0.5      1.59 mV   0.72, 0.73
=====  ======  ==========  ========  ================

The root-sum-square estimate rises from 1.34 to about 1.8 mV. The auxiliary unit's pairs
and bleeds do not load the main chain, so the next step is larger devices in the auxiliary
unit alone at the same gm/ID and W/L; its gain law must then be checked against the main
unit's, since the pair's length moved the law by itself in the bandwidth attempts.

Degeneration and sense rebuild
------------------------------

The stage-2 degeneration and the halved sense resistors
(``failure_vga_low_gain_thd.rst``, ``failure_vga_cm_loop.rst``) apply to the
auxiliary unit as to the main ones, so the two chains keep one gain law.
At the 40 mVpp gain every stage-2 branch is on in both the old and the new
cells, so the table above is not expected to move much, but it was not
simulated again. The stage-1 bleeds keep 16/2 um, because 16/4 um cost
0.7 MHz of bandwidth at ``slow``.

Larger auxiliary devices were not built. Four times the area at the same
W/L halves every share, to about 0.9 mV, still more than the whole path's
0.8 mV and twice the auxiliary's 0.4 mV. Reaching 0.4 mV takes about
twenty times the area, and at the same W/L a longer pair moves the
auxiliary law away from the main one, which the loop then copies into the
output envelope.
