Regulation bench released on a clock edge
=========================================

``agc`` released PD at 0.5 us, on a rising CLK edge. Run with the
sequencer's RTL in place of its kit-cell netlist, the same deck gave READY
2.628 us after the release against 2.876 us, and 431.41 mVpp against
432.51 mVpp (``signoff sim signoff/harlev.toml agc --corner typ`` and the
same with the RTL, schematic).

Cause
-----

At 0.5 us PD and CLK cross mid-supply within a nanosecond of each other, so
whether the synchroniser takes that edge is a race. The kit cells missed
it and the RTL took it, so every refresh of the RTL run came one clock
period earlier against the tone and the measured period.

Fix
---

``agc`` and ``agc_rtl`` release PD at 0.56 us, between clock edges, so the
two views start on the same edge. The release on an edge stays in ``wake``,
whose READY row covers both outcomes of the race. The two views then agree
within 0.64 mV (``doc/failure_macro_timestep.rst``).
