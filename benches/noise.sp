HARLEV VGA input-referred noise at the 40 mVpp gain

* bias, 10 uA into NB
XBIAS vdda 0 pd nb nc pb pc harlev_bias
VPD pd 0 0
IB vdda nb 10u
VDDA vdda 0 {vdd}

* auxiliary input holds the 40 mVpp crest and trough, 20 mV apart about the input common mode
VAP ainp 0 {vcm+0.01}
VAN ainn 0 {vcm-0.01}

* main input through 500 ohm per side
.param vcm=0.8
VCM cm 0 {vcm}
EIP sp cm vs 0 0.5
EIN sn cm vs 0 -0.5
VS vs 0 0 ac 1
RSP sp inp 500
RSN sn inn 500

VCTRL vctrl 0 0.6
XVGA vdda 0 inp inn outp outn ainp ainn aoutp aoutn vctrl cm pd nb harlev_vga
CLP outp 0 250f
CLN outn 0 250f
CAP aoutp 0 30f
CAN aoutn 0 30f

.csparam vtop={vdd-0.1}
.include ../cells/harlev_vga.spice

.control
* find the regulating control voltage
dc vctrl 0.1 $&vtop 0.002
let aout = v(aoutp) - v(aoutn)
meas dc vreg when aout=0.2 cross=1
echo "vctrl_40 = $&vreg"
alter vctrl dc = vreg

* input-referred noise density at 2 MHz, the 500 ohm sources included
noise v(outp,outn) vs lin 1 2meg 2meg 1
setplot noise1
let vn = inoise_spectrum * 1e9
echo "vn_nv = $&vn"

* share of the two 500 ohm sources
let osrc = sqrt(onoise_rsp^2 + onoise_rsn^2)
let vsrc = vn * osrc / onoise_spectrum
echo "vn_source_nv = $&vsrc"
let vvga = sqrt(vn^2 - vsrc^2)
echo "vn_vga_nv = $&vvga"
.endc
.end
