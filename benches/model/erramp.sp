HARLEV model: error amplifier gain, poles and offset

* A behavioural gain law closes the loop at DC, as in the erramp bench: the auxiliary
* differential falls by 0.1 V for each volt that VCTRL falls below 0.6 V, and it
* reads VCTRL through a 1e9 s low-pass, which opens the loop for .ac.
.param vref=0.2 cm=0.8 ilad=20u

* supplies and bias
VDD VDDA 0 {vdd}
VPD PD 0 0
IB VDDA NB 10u
XB VDDA 0 PD NB NC PB PC harlev_bias

* reference through 10 kohm a pin
VRP RP 0 dc {cm+vref/2}
VRN RN 0 dc {cm-vref/2}
RRP RP VREFP 10k
RRN RN VREFN 10k

* auxiliary differential from the gain law, common mode CM
VRD RD 0 dc {vref}
RF VCTRL VF 1g
CF VF 0 1
VX X 0 dc 0 ac 1
VCM CMN 0 dc {cm}
EAX AX 0 VOL='v(rd) + 0.1*(v(vf) - 0.6) + v(x)'
EAP AUXP 0 VOL='v(cmn) + v(ax)/2'
EAN AUXN 0 VOL='v(cmn) - v(ax)/2'

XE VDDA 0 AUXP AUXN VREFP VREFN PD VCTRL NB NC PB PC harlev_erramp

* VGA load on VCTRL: gate capacitance and the ladders' current
CL VCTRL 0 1p
ILAD 0 VCTRL dc {ilad}

.control
* offset at the regulated point
op
let off = (v(auxp) - v(auxn) - v(vrefp) + v(vrefn)) * 1000
let vc = v(vctrl)
echo "ea_offset_mv = $&off"
echo "ea_vctrl_v = $&vc"

* open-loop response from the auxiliary input to VCTRL
ac dec 20 1 1g
let h = mag(v(vctrl))
let hdb = db(v(vctrl))
let ph = 180 / pi * cph(v(vctrl))
let a0 = h[0]
let a0db = db(a0)
echo "ea_gain_db = $&a0db"
let hdb3 = a0db - 3
meas ac fp1 when hdb = hdb3 fall=1
meas ac fu when hdb = 0 fall=1

* the second pole, where the phase has fallen 135 degrees from its value at DC
let ph135 = ph[0] - 135
meas ac fp2 when ph = ph135 fall=1
echo "ea_pole1_hz = $&fp1"
echo "ea_unity_hz = $&fu"
echo "ea_pole2_hz = $&fp2"
.endc
.end
