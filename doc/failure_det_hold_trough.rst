Trough hold and reset at the hot and cold corners
=================================================

Two faults of the rebuilt detector (not in the macro, ``failure_det_loop_speed.rst``), from ``signoff sim signoff/harlev.toml
peakdet`` at each corner (schematic):

- At 85 C the trough OTA's output rests near 0.16 V in hold, not near VSS. In
  hold the pair sends the whole tail to the output side, but with the fold
  sources at three times the tail the output still sources 2 uA, and the
  cascoded mirror needs about 0.16 V of drain to sink it. The stacked
  discharger and its keeper then conduct, and TR falls through the hold:
  the stored amplitude grows 12.3 mV at ``fast`` and 85 C (40 mVpp), 7.7 mV
  at ``slow`` and 85 C.
- At ``slow_cold`` the trough loop overshoots downward before a reset (TR at
  0.614 V for a 0.790 V trough at 40 mVpp). The reset then shares 6 pF of
  each hold node with VRST, the 5 uA VRST follower does not recover within
  the 125 ns reset (VRST 0.734 V at its end), and TR starts 28 mV below VRST,
  below the trough, so the trough channel can never rise to it: the stored
  amplitude reads 105 mV for 20 mV.

Fix
---

Not built. The trough OTA needs an output that reaches VSS in hold (a fold
current nearer the tail, or a weak pull-down that the pair switches), and the
VRST follower needs the drive for 12 pF of switched load, or the hold nodes
less compensation capacitance.
