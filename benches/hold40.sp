* HARLEV envelope at 40 mVpp through the holds
.param trel=0.5u vcm=0.8
.include fixture_rtl.inc

* Hold 40 mVpp for 4 us from release: at the smallest input every stored
* amplitude rests on a 20 mV peak for the whole 875 ns hold. The last 1 us
* is measured.
VAMP AMP 0 40

* Keep the envelope bench's tolerances and solver, so that this bench is its
* first level alone.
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
wrdata hold40.txt vd
.endc
.end
