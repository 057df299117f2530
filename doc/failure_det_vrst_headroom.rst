VRST follower at slow_cold
==========================

The single-stage VRST follower (NMOS pair, PMOS mirror) loses gain at
slow_cold, 1.08 V, with a 0.85 V common mode. VRST then sits 37 mV below
VCM0, outside the 10 mV window between the smallest crest and trough. At
40 mVpp the trough capacitor resets below the trough and stays there, so the
stored amplitude is 5.2 dB high
(``signoff sim signoff/harlev.toml peakdet --corner slow_cold --at vcm=0.85``,
schematic). The 630 mVpp case in the same run captures the 1.01 V crest
within 0.19 dB.

At typical the offset is -2.3 mV, and at fast and 85 C it is +4 mV. The
follower needs more gain with less headroom. A folded-cascode first stage like
the mux followers would do it, but it costs about 5 uA more than the 6 uA
allowed for the block.
