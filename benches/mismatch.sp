* HARLEV envelope under mismatch
.param trel=0.5u vcm=0.8
.include fixture_rtl.inc

* 40 mVpp for 3.5 us from release, then 630 mVpp for 1.5 us; the last period of each
* is measured
VAMP AMP 0 PWL(0 40 4u 40 4.001u 630)

* Take ngspice's default charge and relative tolerances: only the kit-cell
* flip-flops need a charge tolerance of 1e-16 (doc/failure_macro_timestep.rst),
* and here the sequencer is RTL. The relative tolerance of the sign-off options,
* 1e-4, doubles the run time for under 0.3 mV of output.
.option chgtol=1e-14 reltol=1e-3
* Take KLU: with the extracted stages it factors the matrix three times as fast as
* Sparse 1.3, for the same figures (doc/failure_macro_timestep.rst).
.option klu

.save v(outp) v(outn)
.control
shell cp $ROOT/build/seq/ivlng.vpi .
set wr_singlescale
* Write times to 17 decimals: steps at a breakpoint can be under 1e-15 s,
* and at the default 10 digits two of them print as one time.
set numdgt=17
set wr_vecnames
tran 1n 5.5u 0 5n
let vd = v(outp) - v(outn)
wrdata mismatch.txt vd
.endc
.end
