* HARLEV envelope under mismatch
.param trel=0.5u vcm=0.8
.include fixture.inc

* 40 mVpp for 4 us from release, then 630 mVpp; the last period of each is measured
VAMP AMP 0 PWL(0 40 4.5u 40 4.501u 630)

.save v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
tran 1n 7.5u 0 5n
let vd = v(outp) - v(outn)
wrdata mismatch.txt vd
.endc
.end
