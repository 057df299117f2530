* HARLEV output envelope from 40 to 630 mVpp
.param trel=0.5u vcm=0.8
.include fixture.inc

* Step up through the seven levels in one run, 4 dB at a time: 40 mVpp for 4 us from
* release, then 2.5 us a level. The last period before each step is measured.
VAMP AMP 0 PWL(0 40 4.5u 40 4.501u 63 7u 63 7.001u 100 9.5u 100 9.501u 160
+ 12u 160 12.001u 250 14.5u 250 14.501u 400 17u 400 17.001u 630)

.save v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
tran 1n 19.5u 0 5n
let vd = v(outp) - v(outn)
wrdata envelope.txt vd
.endc
.end
