* HARLEV regulation at 200 mVpp, sequencer RTL in co-simulation
.param trel=0.56u vcm=0.8

* Release between clock edges. On an edge, whether the synchroniser takes that
* edge is a race, which the kit-cell netlist and the RTL can settle apart, one
* clock period apart; the wake bench covers that case.
.include fixture_rtl.inc
VAMP AMP 0 200

* Keep the tolerances of agc, so that the two views of the sequencer are the
* only difference between this bench and that one.
.option abstol=1e-11 vntol=1e-5
.save v(outp) v(outn) v(ready)
.control
shell cp $ROOT/build/seq/ivlng.vpi .
set wr_singlescale
* Write times to 17 decimals: steps at a breakpoint can be under 1e-15 s,
* and at the default 10 digits two of them print as one time.
set numdgt=17
set wr_vecnames
tran 1n 4.5u 0 5n
let vd = v(outp) - v(outn)
wrdata agc.txt vd v(ready)
.endc
.end
