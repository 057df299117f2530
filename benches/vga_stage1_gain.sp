HARLEV VGA stage 1 gain span, drawn cell alone

* supply and bias: 10 uA into an IBIAS diode of two kit units, as in the bias tree
VDDA vdda 0 {vdd}
VPD pd 0 0
IB vdda nb 10u
XMNA nb nb 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB nb nb 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* main and auxiliary inputs and VCM0 at the input common mode, a small DC differential
.param vcm=0.8 vin=0.8 vdiff=2m
.csparam vtop={vdd-0.1}
.csparam vdiff={vdiff}
VCM cm 0 {vcm}
VIN ic 0 {vin}
EIP inp ic vd 0 0.5
EIN inn ic vd 0 -0.5
VD vd 0 {vdiff}
VCTRL vctrl 0 0

* stage 1 into about the stage-2 input it drives
X1 vdda 0 inp inn outp outn inp inn aoutp aoutn vctrl cm pd nb harlev_vga_stage1
CLP outp 0 50f
CLN outn 0 50f
CAP aoutp 0 15f
CAN aoutn 0 15f

.control
* sweep VCTRL with +vdiff, then with -vdiff, and take the differential gain
dc vctrl 0 $&vtop 0.01
let dp = v(outp) - v(outn)
let vneg = -vdiff
alter vd dc = vneg
dc vctrl 0 $&vtop 0.01
let g = (dc1.dp - (v(outp) - v(outn))) / (2 * vdiff)
let gdb = db(g)
let mn = vecmin(gdb)
let mx = vecmax(gdb)
echo "gain_min_db = $&mn"
echo "gain_max_db = $&mx"
.endc
.end
