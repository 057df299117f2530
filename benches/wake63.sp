* HARLEV wake-up at 63 mVpp
.param vcm=0.8

.include ../cells/harlev_vga.spice
.include ../cells/harlev_agc.spice
.include seq_rtl.inc
.include sources.inc
.include wake_copy.inc

* Release from a settled power-down at 63 mVpp, between the wake bench's 40
* and 630 mVpp, on a rising CLK edge (0.5 us) and between edges (0.6 us).
XW0 VDDA VDDD CLK RFP RFN PD0 RST00 RST10 READY0 OP0 ON0 wake_copy trel=0.5u amp=63
XW1 VDDA VDDD CLK RFP RFN PD1 RST01 RST11 READY1 OP1 ON1 wake_copy trel=0.6u amp=63
XSEQ CLK PD0 PD1 PD1 PD1 RST00 RST10 READY0 RST01 RST11 READY1 RST02 RST12 READY2
+ RST03 RST13 READY3 VDDD 0 harlev_seq_bank

* Keep the wake bench's tolerances and Sparse 1.3 (wake.sp).
.option chgtol=1e-14 reltol=1e-3

.save v(op0) v(on0) v(op1) v(on1) v(ready0) v(ready1)
.control
shell cp $ROOT/build/seq/ivlng.vpi .
set wr_singlescale
* Write times to 17 decimals: steps at a breakpoint can be under 1e-15 s,
* and at the default 10 digits two of them print as one time.
set numdgt=17
set wr_vecnames
tran 1n 4.2u 0 5n

* write each copy as its own file, named by level and release
let vd = v(op0) - v(on0)
let ready = v(ready0)
wrdata wake_63_0.5e-6.txt vd ready
let vd = v(op1) - v(on1)
let ready = v(ready1)
wrdata wake_63_0.6e-6.txt vd ready
.endc
.end
