* HARLEV error amplifier block bench

* A behavioural gain law closes the loop at DC: the auxiliary differential falls by
* 0.1 V for each volt that VCTRL falls below 0.6 V, so VCTRL settles near 0.6 V and
* the auxiliary differential minus the reference differential is the input offset.
* The law reads VCTRL through a 1e9 s low-pass, which opens the loop for .ac.
.param vref=0.2 cm=0.8 ilad=20u

* supplies and bias; the amplifier has its own supply for its current
VDD VDDA 0 {vdd}
VDE VDDE 0 {vdd}
VPDC PDC 0 0
EPD PD 0 VOL='v(pdc)*v(vdda)'
IB VDDA NB 10u
XB VDDA 0 PD NB NC PB PC harlev_bias

* reference through 10 kohm a pin
VRP RP 0 dc {0.8+vref/2} ac 0
VRN RN 0 dc {0.8-vref/2} ac 0
RRP RP VREFP 10k
RRN RN VREFN 10k

* auxiliary differential from the gain law, common mode CM
VRD RD 0 dc {vref}
RF VCTRL VF 1g
CF VF 0 1
VX X 0 dc 0 ac 0
VCM CMN 0 dc {cm}
EAX AX 0 VOL='v(rd) + 0.1*(v(vf) - 0.6) + v(x)'
EAP AUXP 0 VOL='v(cmn) + v(ax)/2'
EAN AUXN 0 VOL='v(cmn) - v(ax)/2'

XE VDDE 0 AUXP AUXN VREFP VREFN PD VCTRL NB NC PB PC harlev_erramp

* VGA load on VCTRL: gate capacitance and the ladders' current
CL VCTRL 0 1p
ILAD 0 VCTRL dc {ilad}

.control
set num_threads=1

* offset and supply current at the regulated point
op
let off = (v(auxp) - v(auxn) - v(vrefp) + v(vrefn))*1000
let idd = -i(vde)*1e6
let vc = v(vctrl)
echo "erramp_offset_mv = $&off"
echo "erramp_idd_ua = $&idd"
echo "erramp_vctrl_v = $&vc"
echo "progress: offset at 0.80 V common mode done"

* gain from each input pair at 10 Hz, loop open for ac
alter vx ac = 1
ac lin 1 10 10
let haux = mag(v(vctrl))
let gdb = db(haux)
echo "erramp_gain_db = $&gdb"
alter vx ac = 0
alter vrp ac = 0.5
alter vrn ac = -0.5
ac lin 1 10 10
let href = mag(v(vctrl))
let gmr = ac1.haux/ac2.href
echo "erramp_gm_ratio = $&gmr"
alter vrp ac = 0
alter vrn ac = 0
echo "progress: pair gain ratio done"

* offset at 0.85 V auxiliary common mode
alter vcm dc = 0.85
op
let off85 = (v(auxp) - v(auxn) - v(vrefp) + v(vrefn))*1000
echo "erramp_offset_cm085_mv = $&off85"
alter vcm dc = 0.8

* offset with 10 and 30 uA from the ladders
alter ilad dc = 10u
op
let off10 = (v(auxp) - v(auxn) - v(vrefp) + v(vrefn))*1000
echo "erramp_offset_lad10_mv = $&off10"
alter ilad dc = 30u
op
let off30 = (v(auxp) - v(auxn) - v(vrefp) + v(vrefn))*1000
echo "erramp_offset_lad30_mv = $&off30"
alter ilad dc = 20u
echo "progress: common mode and ladder cases done"

* linear range: the auxiliary pair's gain against the differential each pair holds
alter vx ac = 1
set g0 = 1
set lin = 0
set done = 0
foreach vdm 0 10 20 30 40 50 60 70 80 90 100 110 120 130 140 150 160 170 180 190 200 210 220 230 240 250 260 270 280 290 300 310 320 330 340 350 360 370 380 390 400
  let vpv = 0.8 + $vdm/2000
  let vnv = 0.8 - $vdm/2000
  alter vrp dc = $&vpv
  alter vrn dc = $&vnv
  let vdv = $vdm/1000
  alter vrd dc = $&vdv
  ac lin 1 10 10
  let g = mag(v(vctrl))
  if $vdm = 0
    set g0 = "$&g"
  end
  let rel = g/$g0
  if rel < 0.8
    set done = 1
  end
  if $done = 0
    set lin = $vdm
  end
  if $vdm = 250
    echo "erramp_gm_rel_250 = $&rel"
  end
end
echo "erramp_linear_mv = $lin"
echo "progress: linear range done"

* power-down: VCTRL at VSS
alter vx ac = 0
alter vrp dc = 0.9
alter vrn dc = 0.7
alter vrd dc = 0.2
alter vpdc dc = 1
op
let vpdm = v(vctrl)*1000
echo "erramp_vctrl_pd_mv = $&vpdm"
.endc
.end
