* HARLEV error amplifier block bench
.param vref=0.2

* supplies and bias
VDD VDDA 0 {vdd}
VPD PD 0 0
IB VDDA NB 10u
XB VDDA 0 PD NB NC PB PC harlev_bias

* reference through 10 kohm a pin, auxiliary input as a DC differential about 0.85 V
VRP RP 0 {0.8+vref/2}
VRN RN 0 {0.8-vref/2}
RRP RP VREFP 10k
RRN RN VREFN 10k
VX X 0 0
EAP AUXP 0 VOL='0.85+v(x)/2'
EAN AUXN 0 VOL='0.85-v(x)/2'

XE VDDA 0 AUXP AUXN VREFP VREFN PD VCTRL NB NC PB PC harlev_erramp
CL VCTRL 0 1p
RL VCTRL 0 1meg
* the VGA ladders push 20 uA into VCTRL
ILAD 0 VCTRL 20u

.control
dc VX 0.19 0.21 0.0002
meas dc vx_mid when v(vctrl)=0.6
let gain = deriv(v(vctrl))
meas dc gain_max min gain
let off = (vx_mid - 0.2)*1000
echo "erramp_offset_mv = $&off"
let gdb = 20*log10(abs(gain_max))
echo "erramp_gain_db = $&gdb"
meas dc vctrl_low min v(vctrl)
meas dc vctrl_high max v(vctrl)
op
print i(vdd)
.endc
.end
