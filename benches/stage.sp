HARLEV VGA stage gain over the control range

* bias, 10 uA into NB
XBIAS vdda 0 pd nb nc pb pc harlev_bias
VPD pd 0 0
IB vdda nb 10u
VDDA vdda 0 {vdd}

* main and auxiliary inputs, small DC differential about the input common mode;
* VCM0 sits at the input common mode
.param vdiff=2m vcm=0.8
.csparam vtop={vdd-0.1}
.csparam vdiff={vdiff}
.csparam vcm={vcm}
VCM cm 0 {vcm}
EIP inp cm vd 0 0.5
EIN inn cm vd 0 -0.5
VD vd 0 {vdiff}
VCTRL vctrl 0 0

* stage 1 loaded by stage 2, stage 2 by 250 fF
X1 vdda 0 inp inn o1p o1n inp inn a1p a1n vctrl cm pd nb harlev_vga_stage1
X2 vdda 0 o1p o1n o2p o2n a1p a1n a2p a2n vctrl cm pd nb harlev_vga_stage2
CLP o2p 0 250f
CLN o2n 0 250f
CAP a2p 0 30f
CAN a2n 0 30f

.control
* sweep VCTRL with +vdiff, then with -vdiff, and take the differential gain of each stage
dc vctrl 0 $&vtop 0.01
let d1p = v(o1p) - v(o1n)
let d2p = v(o2p) - v(o2n)
let vneg = -vdiff
alter vd dc = vneg
dc vctrl 0 $&vtop 0.01
let g1 = (dc1.d1p - (v(o1p) - v(o1n))) / (2 * vdiff)
let g2 = (dc1.d2p - (v(o2p) - v(o2n))) / (dc1.d1p - (v(o1p) - v(o1n)))
let g1db = db(g1)
let g2db = db(g2)
let cm1 = (v(o1p) + v(o1n)) / 2 - vcm
let cm2 = (v(o2p) + v(o2n)) / 2 - vcm
wrdata stage_law.txt g1db g2db cm1 cm2

* stage 1
let mn = vecmin(g1db)
let mx = vecmax(g1db)
echo "gain_min_db = $&mn"
echo "gain_max_db = $&mx"

* stage 2
let mn = vecmin(g2db)
let mx = vecmax(g2db)
echo "gain_min_db = $&mn"
echo "gain_max_db = $&mx"

* output common mode against VCM0 over the range, in mV
let cm1lo = vecmin(cm1) * 1000
let cm1hi = vecmax(cm1) * 1000
let cm2lo = vecmin(cm2) * 1000
let cm2hi = vecmax(cm2) * 1000
echo "stage1_cm_min_mv = $&cm1lo"
echo "stage1_cm_max_mv = $&cm1hi"
echo "stage2_cm_min_mv = $&cm2lo"
echo "stage2_cm_max_mv = $&cm2hi"
.endc
.end
