* HARLEV wake-up from a settled power-down
.param vcm=0.8

.include ../cells/harlev_vga.spice
.include ../cells/harlev_agc.spice
.include seq_rtl.inc
.include sources.inc

* one macro per release and level
.include wake_copy.inc

* release on a rising CLK edge (0.5 us) and between edges (0.6 us), at 40 and 630 mVpp
XW0 VDDA VDDD CLK RFP RFN PD0 RST00 RST10 READY0 OP0 ON0 wake_copy trel=0.5u amp=40
XW1 VDDA VDDD CLK RFP RFN PD1 RST01 RST11 READY1 OP1 ON1 wake_copy trel=0.6u amp=40
XW2 VDDA VDDD CLK RFP RFN PD2 RST02 RST12 READY2 OP2 ON2 wake_copy trel=0.5u amp=630
XW3 VDDA VDDD CLK RFP RFN PD3 RST03 RST13 READY3 OP3 ON3 wake_copy trel=0.6u amp=630
XSEQ CLK PD0 PD1 PD2 PD3 RST00 RST10 READY0 RST01 RST11 READY1 RST02 RST12 READY2
+ RST03 RST13 READY3 VDDD 0 harlev_seq_bank

* Take ngspice's default charge and relative tolerances: only the kit-cell
* flip-flops need a charge tolerance of 1e-16 (doc/failure_macro_timestep.rst),
* and here the sequencer is RTL. The relative tolerance of the sign-off options,
* 1e-4, doubles the run time for under 0.3 mV of output.
.option chgtol=1e-14 reltol=1e-3
* Keep Sparse 1.3: with KLU the power-down operating point at slow_cold needed
* ngspice's transient fallback and gave another start (doc/failure_macro_timestep.rst).

.save v(op0) v(on0) v(op1) v(on1) v(op2) v(on2) v(op3) v(on3)
+ v(ready0) v(ready1) v(ready2) v(ready3)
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
wrdata wake_40_0.5e-6.txt vd ready
let vd = v(op1) - v(on1)
let ready = v(ready1)
wrdata wake_40_0.6e-6.txt vd ready
let vd = v(op2) - v(on2)
let ready = v(ready2)
wrdata wake_630_0.5e-6.txt vd ready
let vd = v(op3) - v(on3)
let ready = v(ready3)
wrdata wake_630_0.6e-6.txt vd ready
.endc
.end
