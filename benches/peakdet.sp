HARLEV detector block: capture, hold and reset at 40, 160 and 630 mVpp

* ph: the tone's phase in degrees; 0 ends each reset at a crest of INP,
* 90 at a zero crossing. kstep: the amplitude's ratio after 3.5 us.
.param vcm=0.8 vpp_mv=40 ph=0 kstep=1

* supplies and bias
VDD vdda 0 {vdd}
VPD pd 0 0
IB vdda nb 10u
XBIAS vdda 0 pd nb nc pb pc harlev_bias

* 2 MHz differential input, 500 ohm per side, amplitude v(amp) in mVpp
* Step the amplitude at 3.5 us, a zero crossing when ph = 0.
VAMP amp 0 pwl(0 {vpp_mv} 3.5u {vpp_mv} 3.501u {vpp_mv*kstep})
BSP srcp 0 V = {vcm} + v(amp)*0.25e-3*sin(2*pi*2e6*time + {ph}*pi/180)
BSN srcn 0 V = {vcm} - v(amp)*0.25e-3*sin(2*pi*2e6*time + {ph}*pi/180)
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

* Release at a crest (ph = 0) and at a zero crossing (ph = 90); both runs
* print the row figures under the same names, so each is judged.
foreach amp 40 160 630
 foreach ph 0 90
  alterparam vpp_mv = $amp
  alterparam ph = $ph
  alterparam kstep = 1
  reset
  tran 0.5n 4u 0 1n
  echo "run at $amp mVpp, phase $ph"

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

  * mean charger currents and gate drives after the capture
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
  let wgrowth = (aend - acap) * 1e3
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
  echo "cap_err_{$amp}_p{$ph}_mv = $&caperr"
  echo "cap_err_{$amp}_db = $&caperrdb"
  echo "window_growth_{$amp}_mv = $&wgrowth"
  echo "hold_err_{$amp}_db = $&holderrdb"
  echo "hold_err_{$amp}_p{$ph}_db = $&holderrdb"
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
  wrdata peakdet_{$amp}_{$ph}.txt v(pk) v(tr) v(inp) v(inn) v(vrst)
 end
end

* Hold leakage: capture 40 mVpp, then step the input down 10% at 3.5 us, so
* that no later crest reaches the stored amplitude and only leakage moves it.
* Scale its change over the 445 ns to 3.995 us to the whole 875 ns hold.
alterparam vpp_mv = 40
alterparam ph = 0
alterparam kstep = 0.9
reset
tran 0.5n 4u 0 1n
echo "run at 40 mVpp stepped to 36 mVpp at 3.5 us"
meas tran pk1 find v(pk) at=3.55u
meas tran tr1 find v(tr) at=3.55u
meas tran pk2 find v(pk) at=3.995u
meas tran tr2 find v(tr) at=3.995u
let ichg = @n.xpd.xcp.xmc.nsg13_lv_pmos[ids] + @n.xpd.xcn.xmc.nsg13_lv_pmos[ids]
let idis = @n.xpd.xtp.xmc.nsg13_lv_nmos[ids] + @n.xpd.xtn.xmc.nsg13_lv_nmos[ids]
meas tran ichgl avg ichg from=3.55u to=3.995u
meas tran idisl avg idis from=3.55u to=3.995u
let growth = ((pk2 - tr2) - (pk1 - tr1)) * 1e3
let droop = growth * 875 / 445
let ichglna = abs(ichgl) * 1e9
let idislna = abs(idisl) * 1e9
echo "hold_growth_445ns_40_mv = $&growth"
echo "droop_40_mv = $&droop"
echo "leak_i_crest_40_na = $&ichglna"
echo "leak_i_trough_40_na = $&idislna"
wrdata peakdet_hold.txt v(pk) v(tr) v(inp) v(inn)
.endc
.end
