* HARLEV regulation at 200 mVpp
.param trel=0.5u vcm=0.8
.include fixture.inc
VAMP AMP 0 200

.save v(outp) v(outn) v(ready)
.control
set wr_singlescale
set wr_vecnames
tran 1n 4.5u 0 5n
let vd = v(outp) - v(outn)
wrdata agc.txt vd v(ready)
.endc
.end
