HARLEV VGA bandwidth at the 40 mVpp gain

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
dc vctrl 0.1 $&vtop 0.005
let aout = v(aoutp) - v(aoutn)
meas dc vreg when aout=0.2 cross=1
echo "vctrl_40 = $&vreg"
alter vctrl dc = vreg

* gain against frequency
ac dec 50 100k 1g
let gain = mag(v(outp) - v(outn))
let g0 = gain[0]
let gdb0 = db(g0)
echo "gain_40_db = $&gdb0"
let g3 = g0 / sqrt(2)
meas ac f3 when gain=g3 fall=1
let bw = f3 / 1e6
echo "bw_mhz = $&bw"
.endc
.end
