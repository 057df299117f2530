* HARLEV gain-loop margin
.include ../cells/harlev_vga.spice
VDD VDDA 0 {vdd}
VPD PD 0 0
IB VDDA NB 10u
XB VDDA 0 PD NB NC PB PC harlev_bias
VRP RP 0 0.9
VRN RN 0 0.7
RRP RP VREFP 10k
RRN RN VREFN 10k

* ---- Gain-adjustment loop: auxiliary VGA, error amplifier and the main VGA's load on VCTRL.
* Middlebrook's double injection at VCTRL, between the error amplifier (EO) and the VGAs (VC).
* The auxiliary input A steps over the seven envelope levels, which covers the lowest and
* the highest slope of the gain law; the closed loop sets its own operating point.
.param aloop=0.1
VLAP GAP 0 {0.8+aloop/2}
VLAN GAN 0 {0.8-aloop/2}
VLCM GIN 0 0.8

* two copies of the loop: voltage injection in the first, current injection in the second
XGV VDDA 0 GIN GIN GOP GON GAP GAN GXP GXN VC NB harlev_vga
XGE VDDA 0 GXP GXN VREFP VREFN PD EO NB NC PB PC harlev_erramp
CGOP GOP 0 250f
CGON GON 0 250f
VGI VC EO dc 0 ac 1
XHV VDDA 0 GIN GIN HOP HON GAP GAN HXP HXN HC NB harlev_vga
XHE VDDA 0 HXP HXN VREFP VREFN PD HO NB NC PB PC harlev_erramp
CHOP HOP 0 250f
CHON HON 0 250f
VHI HC HO dc 0 ac 0
IHI 0 HC dc 0 ac 1

.control
foreach app 40 63 100 160 250 400 630
  alterparam aloop = {$app}e-3/2
  reset
  op
  print v(vc) v(gxp)-v(gxn)
  ac dec 40 10k 1g
  let tv = -v(eo)/v(vc)
  let ifw = -i(vhi)
  let ti = -ifw/(ifw + 1)
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph when tdb=0 fall=1
  let pm = 180 + phc
  let fc_mhz = fc/1e6
  echo "pm_loop_{$app}_deg = $&pm"
  echo "fc_loop_{$app}_mhz = $&fc_mhz"
  echo "pm_deg = $&pm"
end
.endc
.end
