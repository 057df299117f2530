HARLEV detector block: capture, hold and reset at 40 and 630 mVpp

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

* sequencer reset, 125 ns every 1 us
VRS rsts 0 pulse(0 {vdd} 1u 1n 1n 124n 1u)
RRS rsts rst 50

XCM vdda 0 inp inn pd vcm0 vrst nb nc pb pc harlev_cmref
XPD vdda 0 inp inn rst vrst pk tr nb nc pb pc harlev_peakdet

.save v(pk) v(tr) v(inp) v(inn) v(vrst) v(vcm0) v(rst)
* charger currents and gate drives, to tell hold leakage from a charger left on
.save @n.xpd.xcp.xmc.nsg13_lv_pmos[ids] @n.xpd.xcn.xmc.nsg13_lv_pmos[ids]
.save @n.xpd.xtp.xmc.nsg13_lv_nmos[ids] @n.xpd.xtn.xmc.nsg13_lv_nmos[ids]
.save v(vdda) v(xpd.xcp.g) v(xpd.xtp.g) v(xpd.sn)

.control
set num_threads=1
foreach amp 40 630
  alterparam vpp_mv = $amp
  reset
  tran 0.5n 4u 0 1n
  echo "run at $amp mVpp"

  * differential input peak at the pins, over one period
  let vdiff = v(inp) - v(inn)
  meas tran dmax max vdiff from=3.2u to=3.7u
  meas tran dmin min vdiff from=3.2u to=3.7u
  let apin = (dmax - dmin) / 2

  * reset residue at the end of the reset, against VRST
  meas tran pkres find v(pk) at=3.124u
  meas tran trres find v(tr) at=3.124u
  meas tran vrres find v(vrst) at=3.124u

  * stored amplitude one period after release, and at the end of the hold
  meas tran pkcap find v(pk) at=3.625u
  meas tran trcap find v(tr) at=3.625u
  meas tran pkend find v(pk) at=3.995u
  meas tran trend find v(tr) at=3.995u
  let acap = pkcap - trcap
  let aend = pkend - trend

  * VCM0 excursion during the reset, and the VRST follower's offset before it
  meas tran cmref find v(vcm0) at=2.99u
  meas tran vrpre find v(vrst) at=2.99u
  meas tran cmhi max v(vcm0) from=3u to=3.2u
  meas tran cmlo min v(vcm0) from=3u to=3.2u

  * mean charger currents and gate drives over the hold
  let ichg = @n.xpd.xcp.xmc.nsg13_lv_pmos[ids] + @n.xpd.xcn.xmc.nsg13_lv_pmos[ids]
  let idis = @n.xpd.xtp.xmc.nsg13_lv_nmos[ids] + @n.xpd.xtn.xmc.nsg13_lv_nmos[ids]
  let vsgpk = v(vdda) - v(xpd.xcp.g)
  let vgstr = v(xpd.xtp.g) - v(xpd.sn)
  meas tran ichgm avg ichg from=3.625u to=3.995u
  meas tran idism avg idis from=3.625u to=3.995u
  meas tran vsgm avg vsgpk from=3.625u to=3.995u
  meas tran vgsm avg vgstr from=3.625u to=3.995u

  let caperr = (acap - apin) * 1e3
  let caperrdb = 20 * log10(acap / apin)
  let droop = (aend - acap) * 1e3
  let holderrdb = 20 * log10(aend / apin)
  let respk = (pkres - vrres) * 1e3
  let restr = (trres - vrres) * 1e3
  let cmexc = max(abs(cmhi - cmref), abs(cmlo - cmref)) * 1e3
  let vrstoff = (vrpre - cmref) * 1e3
  let apinmv = apin * 1e3
  let acmv = acap * 1e3

  echo "a_pin_{$amp}_mv = $&apinmv"
  echo "a_stored_{$amp}_mv = $&acmv"
  echo "cap_err_{$amp}_mv = $&caperr"
  echo "cap_err_{$amp}_db = $&caperrdb"
  echo "droop_{$amp}_mv = $&droop"
  echo "hold_err_{$amp}_db = $&holderrdb"
  echo "res_pk_{$amp}_mv = $&respk"
  echo "res_tr_{$amp}_mv = $&restr"
  echo "vcm0_exc_{$amp}_mv = $&cmexc"
  echo "vrst_off_{$amp}_mv = $&vrstoff"
  let ichgna = abs(ichgm) * 1e9
  let idisna = abs(idism) * 1e9
  let vsgmv = vsgm * 1e3
  let vgsmv = vgsm * 1e3
  echo "hold_i_crest_{$amp}_na = $&ichgna"
  echo "hold_i_trough_{$amp}_na = $&idisna"
  echo "hold_vsg_crest_{$amp}_mv = $&vsgmv"
  echo "hold_vgs_trough_{$amp}_mv = $&vgsmv"
  wrdata peakdet_{$amp}.txt v(pk) v(tr) v(inp) v(inn) v(vrst)
end
.endc
.end
