HARLEV model: detector capture and hold, comparator hysteresis

.param vcm=0.8 vpp_mv=40

* supplies and bias
VDD vdda 0 {vdd}
VPD pd 0 0
IB vdda nb 10u
XBIAS vdda 0 pd nb nc pb pc harlev_bias

* 2 MHz differential input, 500 ohm per side; each reset ends at a crest of INP,
* as in the macro benches
BSP srcp 0 V = {vcm} + {vpp_mv}*0.25e-3*sin(2*pi*2e6*time)
BSN srcn 0 V = {vcm} - {vpp_mv}*0.25e-3*sin(2*pi*2e6*time)
RSP srcp inp 500
RSN srcn inn 500

* sequencer reset, 125 ns every 1 us
VRS rsts 0 pulse(0 {vdd} 1u 1n 1n 124n 1u)
RRS rsts rst 50

XCM vdda 0 inp inn pd vcm0 vrst nb nc pb pc harlev_cmref
XPD vdda 0 inp inn rst vrst pk tr nb nc pb pc harlev_peakdet

* hysteresis: a comparator on a slow ramp of the stored-amplitude difference;
* detector 0 holds 100 mV, detector 1 sweeps 90 to 110 mV and back
VHP0 hpk0 0 0.85
VHT0 htr0 0 0.75
VHP1 hpk1 0 pwl(0 0.845 1u 0.845 5u 0.855 9u 0.845)
VHT1 htr1 0 pwl(0 0.755 1u 0.755 5u 0.745 9u 0.755)
XHYS vdda 0 hpk0 htr0 hpk1 htr1 hsel nb nc pb pc harlev_comp

.save v(pk) v(tr) v(inp) v(inn) v(hsel) v(hpk1) v(htr1) v(vdda)

.control
* capture one period after a reset and growth to the end of the hold
foreach amp 40 160 630
  alterparam vpp_mv = $amp
  reset
  tran 0.5n 4u 0 1n
  let vdiff = v(inp) - v(inn)
  meas tran dmax{$amp} max vdiff from=3.2u to=3.7u
  meas tran dmin{$amp} min vdiff from=3.2u to=3.7u
  meas tran pkcap{$amp} find v(pk) at=3.625u
  meas tran trcap{$amp} find v(tr) at=3.625u
  meas tran pkend{$amp} find v(pk) at=3.995u
  meas tran trend{$amp} find v(tr) at=3.995u
  let apin = (dmax{$amp} - dmin{$amp}) / 2
  let caperr = (pkcap{$amp} - trcap{$amp} - apin) * 1e3
  let growth = (pkend{$amp} - trend{$amp} - pkcap{$amp} + trcap{$amp}) * 1e3
  let apinmv = apin * 1e3
  echo "det_a_pin_{$amp}_mv = $&apinmv"
  echo "det_cap_err_{$amp}_mv = $&caperr"
  echo "det_growth_{$amp}_mv = $&growth"
  echo "progress: detector at $amp mVpp done"
end

* comparator trip points in stored-amplitude difference
reset
tran 2n 9u 0 10n
meas tran vsup find v(vdda) at=1u
let vhalf = vsup / 2
let dhys = (v(hpk1) - v(htr1)) - 0.1
meas tran tup when v(hsel)=vhalf rise=1 from=1u
meas tran tdn when v(hsel)=vhalf fall=1 from=5u
meas tran dup find dhys at=tup
meas tran ddn find dhys at=tdn
let hyst = (dup - ddn) * 1e3
echo "comp_hyst_mv = $&hyst"
.endc
.end
