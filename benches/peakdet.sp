HARLEV detector block: capture, hold and reset at 40, 160 and 630 mVpp

.param vcm=0.8 vpp_mv=40

* supplies and bias
VDD vdda 0 {vdd}
VPD pd 0 0
IB vdda nb 10u
XBIAS vdda 0 pd nb nc pb pc harlev_bias

* 2 MHz differential input, 500 ohm per side
VSP srcp 0 sin({vcm} {vpp_mv*0.25e-3} 2meg 0 0 0)
VSN srcn 0 sin({vcm} {vpp_mv*0.25e-3} 2meg 0 0 180)
RSP srcp inp 500
RSN srcn inn 500

* sequencer reset, 125 ns every 1 us up to 3.125 us
* Skip the reset at 4 us: the measured capacitor then holds for 875 ns after
* its capture, the whole hold of the macro and more.
VRS rsts 0 pwl(0 0 1u 0 1.001u {vdd} 1.125u {vdd} 1.126u 0 2u 0 2.001u {vdd} 2.125u {vdd} 2.126u 0
+ 3u 0 3.001u {vdd} 3.125u {vdd} 3.126u 0)
RRS rsts rst 50

XCM vdda 0 inp inn pd vcm0 vrst nb nc pb pc harlev_cmref
XPD vdda 0 inp inn rst vrst pk tr nb nc pb pc harlev_peakdet

* next stages: the mux and the auxiliary stage-1 pair gate (75u/2u, ng=10),
* about 1 pF a side, and the comparator's input pair
XMUX vdda 0 pk tr pk tr 0 0 0 pkm trm harlev_mux
CAP pkm 0 1p
CAT trm 0 1p
CCP pk 0 50f
CCT tr 0 50f

.save v(pk) v(tr) v(inp) v(inn) v(vrst) v(vcm0) v(rst) v(pkm) v(trm)
.save v(xpd.hp) v(xpd.ht) v(xpd.xcr.gp) v(xpd.xtr.gp)

.control
set num_threads=1
foreach amp 40 160 630
  alterparam vpp_mv = $amp
  reset
  tran 0.5n 4.52u 0 1n
  echo "progress: run at $amp mVpp done"

  * differential input peak at the pins, over one period
  let vdiff = v(inp) - v(inn)
  meas tran dmax_{$amp} max vdiff from=3.2u to=3.7u
  meas tran dmin_{$amp} min vdiff from=3.2u to=3.7u
  let apin = (dmax_{$amp} - dmin_{$amp}) / 2

  * reset residue at the end of the reset, against VRST
  meas tran pkres_{$amp} find v(pk) at=3.124u
  meas tran trres_{$amp} find v(tr) at=3.124u
  meas tran vrres_{$amp} find v(vrst) at=3.124u

  * stored amplitude one period after release, and 875 ns later
  meas tran pkcap_{$amp} find v(pk) at=3.625u
  meas tran trcap_{$amp} find v(tr) at=3.625u
  meas tran pkend_{$amp} find v(pk) at=4.5u
  meas tran trend_{$amp} find v(tr) at=4.5u
  let acap = pkcap_{$amp} - trcap_{$amp}
  let aend = pkend_{$amp} - trend_{$amp}

  * VCM0 excursion during the reset, and the VRST follower's offset before it
  meas tran cmref_{$amp} find v(vcm0) at=2.99u
  meas tran vrpre_{$amp} find v(vrst) at=2.99u
  meas tran cmhi_{$amp} max v(vcm0) from=3u to=3.2u
  meas tran cmlo_{$amp} min v(vcm0) from=3u to=3.2u

  * ripple of the stored amplitude over the hold
  let astore = v(pk) - v(tr)
  meas tran ahi_{$amp} max astore from=3.625u to=4.5u
  meas tran alo_{$amp} min astore from=3.625u to=4.5u

  let caperr = (acap - apin) * 1e3
  let caperrdb = 20 * log10(acap / apin)
  let growth = (aend - acap) * 1e3
  let holderrdb = 20 * log10(aend / apin)
  let respk = (pkres_{$amp} - vrres_{$amp}) * 1e3
  let restr = (trres_{$amp} - vrres_{$amp}) * 1e3
  let cmexc = max(abs(cmhi_{$amp} - cmref_{$amp}), abs(cmlo_{$amp} - cmref_{$amp})) * 1e3
  let vrstoff = (vrpre_{$amp} - cmref_{$amp}) * 1e3
  let ripple = (ahi_{$amp} - alo_{$amp}) * 1e3
  let apinmv = apin * 1e3
  let acmv = acap * 1e3

  echo "a_pin_{$amp}_mv = $&apinmv"
  echo "a_stored_{$amp}_mv = $&acmv"
  echo "cap_err_{$amp}_mv = $&caperr"
  echo "cap_err_{$amp}_db = $&caperrdb"
  echo "growth_{$amp}_mv = $&growth"
  echo "droop_{$amp}_mv = $&growth"
  echo "hold_err_{$amp}_db = $&holderrdb"
  echo "hold_ripple_{$amp}_mv = $&ripple"
  echo "res_pk_{$amp}_mv = $&respk"
  echo "res_tr_{$amp}_mv = $&restr"
  echo "vcm0_exc_{$amp}_mv = $&cmexc"
  echo "vrst_off_{$amp}_mv = $&vrstoff"
  wrdata peakdet_{$amp}.txt v(pk) v(tr) v(inp) v(inn) v(vrst) v(xpd.xcr.gp) v(xpd.xtr.gp)
end
.endc
.end
