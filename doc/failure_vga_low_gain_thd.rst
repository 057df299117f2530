VGA distortion at the 630 mVpp gain
===================================

Each VGA stage sets its gain with rppd branches between the pair's sources, each branch
switched by an NMOS triode device whose gate comes from a ladder on VCTRL. At the gain that
regulates a 630 mVpp input, each stage sits near -2 dB and its source nodes swing about
240 mV differential.

Failure
-------

With five branches on a plain 80 mV ladder, the loop settled where the first branch's switch
was only partly on and the second was at its threshold. A switch below threshold conducts
exponentially with the voltage of its lower terminal, so at the signal peaks it carried far
more than its small-signal share.

=====================================  ==================
Run (schematic, typ)                   hd_630mvpp, dBc
=====================================  ==================
plain 80 mV ladder                     -23.3
first branch resized for -2.2 dB       -26.5
G4 240 mV above G3, small switches     -36.3
G4 string 320 mV above G3 (final)      -42.0
=====================================  ==================

Figures are ngspice ``fourier`` of ``signoff sim signoff/harlev.toml thd --corner typ``.

Fix
---

The first branch (G4) has its own string, 0.56 V above VCTRL and 0.32 V above G3. Its resistor
is sized so that the floor and that branch alone make the 630 mVpp gain, and its switch is
small (W/L 0.67 in stage 1), so it reaches that gain in strong inversion while G3 is still
well below threshold. The middle switches are also small (W/L 0.15 to 4), so each turns on in
strong inversion rather than in the subthreshold tail.

Remaining
---------

At 400 and 250 mVpp the gain lies where the middle branches turn on, and the large top-gain
switch on VCTRL leaks at the signal peaks: -31.6 and -30.9 dBc at typ. No row holds these
levels. The total ladder span (0.56 V) is limited by the lowest gain at ``slow``, see
``failure_vga_ladder_span.rst``, which leaves no room for wider steps.
