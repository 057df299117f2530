Slow bias start at wake-up
==========================

The first detector used fold sources of w=8u l=4u. On two detectors they put
about 8 pF of gate on PB, which the bias tree drives from one 5 uA diode, so
PB took about 1 us to settle after release. During that time the hold
capacitors drifted by more than 100 mV (``detsel`` bench, schematic, typical).
The fold sources are now unit size (w=4u l=2u), and PB settles in about
0.15 us.

Still open: the VRST follower needs about 0.4 us after release to settle into
8 pF of capacitors in reset. It first dips 120 mV and then overshoots 70 mV,
so the wake reset can release the capacitors up to 60 mV off VCM0. You can fix
this by holding the power-down switch closed until the sequencer's start S,
for example by driving it from RST0 and RST1 together, or by giving the
follower more current.
