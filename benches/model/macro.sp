HARLEV model: whole macro at 200 mVpp, for the model's agreement
.param trel=0.56u vcm=0.8

* The agc bench's stimulus and release, with the sequencer's RTL in co-simulation
* (kit cells drive RST0, RST1 and READY) and run 1 us longer, so that the last
* 1 us holds one period after each capacitor's refresh.
.include ../fixture_rtl.inc
VAMP AMP 0 200

* Take the envelope bench's tolerances and KLU: the sequencer is RTL here
* (doc/failure_macro_timestep.rst).
.option chgtol=1e-14 reltol=1e-3
.option klu

.save v(outp) v(outn) v(ready)
.control
shell cp $ROOT/build/seq/ivlng.vpi .
set wr_singlescale
* Write times to 17 decimals: steps at a breakpoint can be under 1e-15 s,
* and at the default 10 digits two of them print as one time.
set numdgt=17
set wr_vecnames
tran 1n 5.5u 0 5n
let vd = v(outp) - v(outn)
wrdata macro.txt vd v(ready)
.endc
.end
