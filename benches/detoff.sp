HARLEV detector stored-amplitude offset at 40 mVpp

* Two detectors on one input and one VRST, as in the macro, both released at
* a crest of INP. Under mismatch each sample prints detector 0's stored
* amplitude against the pin amplitude, one period after the release, as
* err_mv (a statistic takes one value a sample), and detector 1's as err_d1_mv.
.param vcm=0.8 vpp_mv=40

* supplies and bias
VDD vdda 0 {vdd}
VPD pd 0 0
IB vdda nb 10u
XBIAS vdda 0 pd nb nc pb pc harlev_bias

* 2 MHz differential input, 500 ohm per side
BSP srcp 0 V = {vcm} + {vpp_mv}*0.25e-3*sin(2*pi*2e6*time)
BSN srcn 0 V = {vcm} - {vpp_mv}*0.25e-3*sin(2*pi*2e6*time)
RSP srcp inp 500
RSN srcn inn 500

* sequencer reset, 125 ns every 1 us
VRS rsts 0 pulse(0 {vdd} 1u 1n 1n 124n 1u)
RRS rsts rst 50

XCM vdda 0 inp inn pd vcm0 vrst nb nc pb pc harlev_cmref
XD0 vdda 0 inp inn rst vrst pk0 tr0 nb nc pb pc harlev_peakdet
XD1 vdda 0 inp inn rst vrst pk1 tr1 nb nc pb pc harlev_peakdet

.save v(pk0) v(tr0) v(pk1) v(tr1) v(inp) v(inn)

.control
set num_threads=1
tran 0.5n 3.65u 0 1n

* differential input peak at the pins, over one period
let vdiff = v(inp) - v(inn)
meas tran dmax max vdiff from=3.1u to=3.6u
meas tran dmin min vdiff from=3.1u to=3.6u
let apin = (dmax - dmin) / 2

* stored amplitudes one period after the release at 3.125 us
meas tran pk0c find v(pk0) at=3.625u
meas tran tr0c find v(tr0) at=3.625u
meas tran pk1c find v(pk1) at=3.625u
meas tran tr1c find v(tr1) at=3.625u
let err0 = (pk0c - tr0c - apin) * 1e3
let err1 = (pk1c - tr1c - apin) * 1e3
let apinmv = apin * 1e3
echo "a_pin_mv = $&apinmv"
echo "err_mv = $&err0"
echo "err_d1_mv = $&err1"
.endc
.end
