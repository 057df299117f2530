HARLEV VGA distortion at the regulating gain

* bias, 10 uA into NB
XBIAS vdda 0 pd nb nc pb pc harlev_bias
VPD pd 0 0
IB vdda nb 10u
VDDA vdda 0 {vdd}

* auxiliary input holds crest and trough about the input common mode
VAP ainp 0 {vcm}
VAN ainn 0 {vcm}

* main input, 2 MHz tone through 500 ohm per side
.param vcm=0.8
VCM cm 0 {vcm}
EIP sp cm vs 0 0.5
EIN sn cm vs 0 -0.5
VS vs 0 sin(0 0.1 2meg)
RSP sp inp 500
RSN sn inn 500

VCTRL vctrl 0 0.6
XVGA vdda 0 inp inn outp outn ainp ainn aoutp aoutn vctrl cm pd nb harlev_vga
CLP outp 0 250f
CLN outn 0 250f
CAP aoutp 0 30f
CAN aoutn 0 30f

.csparam vtop={vdd-0.1}
.csparam vcm={vcm}
.include ../cells/harlev_vga.spice
.options interp
.save v(outp) v(outn) v(aoutp) v(aoutn) v(vctrl)

.control
set wr_singlescale
* Write times to 17 decimals: steps at a breakpoint can be under 1e-15 s,
* and at the default 10 digits two of them print as one time.
set numdgt=17
set wr_vecnames
set fourgridsize = 4000
let k = 0
foreach vpp 630 400 250 040
  let k = k + 1
  let vn = $vpp
  let amp = vn / 2000

  * find the control voltage that puts 200 mV on the auxiliary output
  alter vap dc = vcm + amp / 2
  alter van dc = vcm - amp / 2
  dc vctrl 0.1 $&vtop 0.002
  let aout = v(aoutp) - v(aoutn)
  meas dc vreg{$vpp} when aout=0.2 cross=1
  let vreg = vreg{$vpp}
  echo "vctrl_$&vn = $&vreg"

  * run the main chain at that gain; the post script takes 2 to 6 us, 8 periods
  alter vctrl dc = vreg
  alter @vs[sin] = [ 0 $&amp 2meg ]
  tran 1n 6u 1.9u
  let vd = v(outp) - v(outn)
  wrdata thd_{$vpp}.txt vd
  let vpk = (vecmax(vd) - vecmin(vd)) * 1000
  echo "out_{$&vn}mvpp = $&vpk"
  fourier 2meg vd
  set tn = thd{$&k}1
  let hd = db($tn / 100)
  echo "hd_{$&vn}mvpp_dbc_fourier = $&hd"
end
.endc
.end
