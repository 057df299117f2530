* HARLEV closed-loop distortion at 630 mVpp
.param trel=0.5u vcm=0.8
.include fixture_rtl.inc

* Hold 630 mVpp for 4 us from release: the main VGA at its lowest gain, with
* both detectors and the common-mode reference on INP and INN behind the
* 500 ohm source as in use. The last 1 us is measured.
VAMP AMP 0 630

* Keep the envelope bench's tolerances and solver, so that this bench is its
* last level alone.
.option chgtol=1e-14 reltol=1e-3
.option klu

.save v(outp) v(outn)
.control
shell cp $ROOT/build/seq/ivlng.vpi .
set wr_singlescale
* Write times to 17 decimals: steps at a breakpoint can be under 1e-15 s,
* and at the default 10 digits two of them print as one time.
set numdgt=17
set wr_vecnames
tran 1n 4.5u 0 5n
let vd = v(outp) - v(outn)
wrdata thd630.txt vd
.endc
.end
