* HARLEV regulation at 200 mVpp
.param trel=0.56u vcm=0.8

* Release between clock edges. On an edge, whether the synchroniser takes that
* edge is a race, which the kit-cell netlist and the RTL can settle apart, one
* clock period apart; the wake bench covers that case.
.include fixture.inc
VAMP AMP 0 200

* Keep the sign-off options' relative tolerance of 1e-4, which the kit-cell
* flip-flops need at typ, and loosen the absolute tolerances tenfold, without
* which the power-down operating point fails at slow_cold
* (doc/failure_macro_timestep.rst).
.option abstol=1e-11 vntol=1e-5

.save v(outp) v(outn) v(ready)
.control
* Fall back on a 1 us transient operating point in 1 ns steps where gmin and
* source stepping fail, as they do at slow_cold with the two-stage trough
* buffer powered down; ngspice's default 100 ns steps fail there too
* (doc/failure_pd_operating_point.rst). PD holds the sequencer in reset.
optran 1 1 1 1n 1u 0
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
