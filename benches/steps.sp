* HARLEV settling after 20 dB steps
.param trel=0.56u vcm=0.8
.include fixture_rtl.inc

* Release between clock edges puts the start S at 1.0 us, so detector 0 resets from
* 2.0 us on every whole microsecond and detector 1 half a microsecond later. Each step
* down comes 275 ns after a detector-0 reset ends, just after that capacitor has captured
* the old crest, so the stale amplitude is held for the longest time. Each step up comes
* at a zero crossing as a detector-1 reset starts, so that the loop waits longest for
* a fresh capacitor.
VAMP AMP 0 PWL(0 400 5.4u 400 5.401u 40 8.5u 40 8.501u 400 9.5u 400 9.501u 630
+ 11.4u 630 11.401u 63 14.5u 63 14.501u 630)

* Take ngspice's default charge and relative tolerances: only the kit-cell
* flip-flops need a charge tolerance of 1e-16 (doc/failure_macro_timestep.rst),
* and here the sequencer is RTL. The relative tolerance of the sign-off options,
* 1e-4, doubles the run time for under 0.3 mV of output.
.option chgtol=1e-14 reltol=1e-3
* Take KLU: with the extracted stages it factors the matrix three times as fast as
* Sparse 1.3, for the same figures (doc/failure_macro_timestep.rst).
.option klu

.save v(outp) v(outn) v(rst0) v(rst1)
.control
shell cp $ROOT/build/seq/ivlng.vpi .
set wr_singlescale
* Write times to 17 decimals: steps at a breakpoint can be under 1e-15 s,
* and at the default 10 digits two of them print as one time.
set numdgt=17
set wr_vecnames
tran 1n 16u 0 5n
let vd = v(outp) - v(outn)
wrdata steps.txt vd v(rst0) v(rst1)
.endc
.end
