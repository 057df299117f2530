HARLEV model: VGA transfer, response and noise over VCTRL

* bias, 10 uA into NB
XBIAS vdda 0 pd nb nc pb pc harlev_bias
VPD pd 0 0
IB vdda nb 10u
VDDA vdda 0 {vdd}

* main input through 500 ohm per side, auxiliary input from the same differential VD
.param vcm=0.8
VCM cm 0 {vcm}
EIP sp cm vd 0 0.5
EIN sn cm vd 0 -0.5
VD vd 0 dc 0 ac 1
RSP sp inp 500
RSN sn inn 500
EAP ainp cm vd 0 0.5
EAN ainn cm vd 0 -0.5

VCTRL vctrl 0 0.6
XVGA vdda 0 inp inn outp outn ainp ainn aoutp aoutn vctrl cm pd nb harlev_vga
CLP outp 0 250f
CLN outn 0 250f
CAP aoutp 0 30f
CAN aoutn 0 30f

.include ../../cells/harlev_vga.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=9

* Sweep VCTRL at each input differential (mV); each file holds one level
foreach vdl -350 -290 -210 -150 -100 -65 -45 -30 -20 -15 -10 -5 0 5 10 15 20 30 45 65 100 150 210 290 350
  let vdv = $vdl / 1000
  alter vd dc = vdv
  dc vctrl 0.1 1.1 0.02
  let m1 = v(xvga.m1p) - v(xvga.m1n)
  let mo = v(outp) - v(outn)
  let a1 = v(xvga.a1p) - v(xvga.a1n)
  let ao = v(aoutp) - v(aoutn)
  wrdata vga_dc_{$vdl}.txt m1 mo a1 ao
end
echo "progress: transfer done"

* small-signal response at every 50 mV of VCTRL, input at rest
alter vd dc = 0
foreach vc 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10
  alter vctrl dc = $vc
  ac dec 10 10k 500meg
  let hm1 = mag(v(xvga.m1p) - v(xvga.m1n))
  let hmo = mag(v(outp) - v(outn))
  let ha1 = mag(v(xvga.a1p) - v(xvga.a1n))
  let hao = mag(v(aoutp) - v(aoutn))
  wrdata vga_ac_{$vc}.txt hm1 hmo ha1 hao
end
echo "progress: response done"

* find the control voltage that regulates 40 mVpp: 20 mV on the auxiliary input
alter vd dc = 0.02
dc vctrl 0.1 1.1 0.002
let aout = v(aoutp) - v(aoutn)
meas dc vreg40 when aout=0.2 cross=1
echo "vctrl_40 = $&vreg40"

* input-referred noise at 2 MHz there, main input at rest
alter vd dc = 0
alter vctrl dc = vreg40
noise v(outp,outn) vd lin 1 2meg 2meg 1
let vn = inoise_spectrum * 1e9
echo "vn_total_nv = $&vn"
let gain = onoise_spectrum / inoise_spectrum
echo "noise_gain = $&gain"
* each device's output noise, grouped by stage in the model
set filetype=ascii
write vga_noise.raw all

* stage-1 and whole gains at 2 MHz there
ac lin 1 2meg 2meg
let g1 = mag(v(xvga.m1p) - v(xvga.m1n))
let gt = mag(v(outp) - v(outn))
echo "noise_gain1 = $&g1"
echo "noise_gain_total = $&gt"
.endc
.end
