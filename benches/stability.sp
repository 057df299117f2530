HARLEV loop stability: detector loops, mux followers, VRST follower and gain loop

* Middlebrook's method at each loop's feedback gate. Every loop is broken as
*   source side -- VMY -- n -- VINJ -- x -- VMX -- feedback gate
* and run twice: voltage injection (Tv = -v(n)/v(x)) and current injection into n
* (Q = i(VMY)/i(VMX)). Then r = (Tv+1)/(Q+1) and T = (Tv-r)/(1+r) hold exactly
* for a linear loop, and the DC operating point is untouched.

* the channel and follower subcircuits live in the cell files
.include ../cells/harlev_peakdet.spice
.include ../cells/harlev_mux.spice
.include ../cells/harlev_cmref.spice
.include ../cells/harlev_vga.spice

VDD vdda 0 {vdd}
VPD pd 0 0
VIN inc 0 0.8
VOFP inoffp 0 0.7
VOFN inoffn 0 0.9
VFP inpk 0 0.9
VFT intr 0 0.7
VCM vcm 0 0.8
* crest loops: one channel tracking 0.8 V, its twin off, 2 pF, DC load from PK
* crest, 1nA
IBc1n vdda nbc1n 10u
XBc1n vdda 0 pd nbc1n ncc1n pbc1n pcc1n harlev_bias
XCc1n vdda 0 inc fbc1n pkc1n vdda nbc1n ncc1n pbc1n pcc1n harlev_peakdet_crest
XDc1n vdda 0 inoffp pkc1n pkc1n vdda nbc1n ncc1n pbc1n pcc1n harlev_peakdet_crest
XHc1n pkc1n 0 cap_cmim w=36.5u l=36.5u
CWc1n pkc1n 0 20f
ILc1n pkc1n 0 1n
VMYc1n nc1n pkc1n 0
VINJc1n xc1n nc1n 0 ac 1
IINJc1n 0 nc1n 0 ac 0
VMXc1n xc1n fbc1n 0

* crest, 10nA
IBc10n vdda nbc10n 10u
XBc10n vdda 0 pd nbc10n ncc10n pbc10n pcc10n harlev_bias
XCc10n vdda 0 inc fbc10n pkc10n vdda nbc10n ncc10n pbc10n pcc10n harlev_peakdet_crest
XDc10n vdda 0 inoffp pkc10n pkc10n vdda nbc10n ncc10n pbc10n pcc10n harlev_peakdet_crest
XHc10n pkc10n 0 cap_cmim w=36.5u l=36.5u
CWc10n pkc10n 0 20f
ILc10n pkc10n 0 10n
VMYc10n nc10n pkc10n 0
VINJc10n xc10n nc10n 0 ac 1
IINJc10n 0 nc10n 0 ac 0
VMXc10n xc10n fbc10n 0

* crest, 100nA
IBc100n vdda nbc100n 10u
XBc100n vdda 0 pd nbc100n ncc100n pbc100n pcc100n harlev_bias
XCc100n vdda 0 inc fbc100n pkc100n vdda nbc100n ncc100n pbc100n pcc100n harlev_peakdet_crest
XDc100n vdda 0 inoffp pkc100n pkc100n vdda nbc100n ncc100n pbc100n pcc100n harlev_peakdet_crest
XHc100n pkc100n 0 cap_cmim w=36.5u l=36.5u
CWc100n pkc100n 0 20f
ILc100n pkc100n 0 100n
VMYc100n nc100n pkc100n 0
VINJc100n xc100n nc100n 0 ac 1
IINJc100n 0 nc100n 0 ac 0
VMXc100n xc100n fbc100n 0

* crest, 1uA
IBc1u vdda nbc1u 10u
XBc1u vdda 0 pd nbc1u ncc1u pbc1u pcc1u harlev_bias
XCc1u vdda 0 inc fbc1u pkc1u vdda nbc1u ncc1u pbc1u pcc1u harlev_peakdet_crest
XDc1u vdda 0 inoffp pkc1u pkc1u vdda nbc1u ncc1u pbc1u pcc1u harlev_peakdet_crest
XHc1u pkc1u 0 cap_cmim w=36.5u l=36.5u
CWc1u pkc1u 0 20f
ILc1u pkc1u 0 1u
VMYc1u nc1u pkc1u 0
VINJc1u xc1u nc1u 0 ac 1
IINJc1u 0 nc1u 0 ac 0
VMXc1u xc1u fbc1u 0

* crest, 4uA
IBc4u vdda nbc4u 10u
XBc4u vdda 0 pd nbc4u ncc4u pbc4u pcc4u harlev_bias
XCc4u vdda 0 inc fbc4u pkc4u vdda nbc4u ncc4u pbc4u pcc4u harlev_peakdet_crest
XDc4u vdda 0 inoffp pkc4u pkc4u vdda nbc4u ncc4u pbc4u pcc4u harlev_peakdet_crest
XHc4u pkc4u 0 cap_cmim w=36.5u l=36.5u
CWc4u pkc4u 0 20f
ILc4u pkc4u 0 4u
VMYc4u nc4u pkc4u 0
VINJc4u xc4u nc4u 0 ac 1
IINJc4u 0 nc4u 0 ac 0
VMXc4u xc4u fbc4u 0

* trough loops: as the crest, with the raised source node of the detector
* trough, 1nA
IBt1n vdda nbt1n 10u
XBt1n vdda 0 pd nbt1n nct1n pbt1n pct1n harlev_bias
XPSt1n snt1n pbt1n vdda vdda sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XRSt1n snt1n 0 0 rppd w=1e-6 l=154e-6
XTt1n vdda 0 inc fbt1n trt1n snt1n 0 nbt1n nct1n pbt1n pct1n harlev_peakdet_trough
XUt1n vdda 0 inoffn trt1n trt1n snt1n 0 nbt1n nct1n pbt1n pct1n harlev_peakdet_trough
XHt1n trt1n 0 cap_cmim w=36.5u l=36.5u
CWt1n trt1n 0 20f
ILt1n vdda trt1n 1n
VMYt1n nt1n trt1n 0
VINJt1n xt1n nt1n 0 ac 1
IINJt1n 0 nt1n 0 ac 0
VMXt1n xt1n fbt1n 0

* trough, 10nA
IBt10n vdda nbt10n 10u
XBt10n vdda 0 pd nbt10n nct10n pbt10n pct10n harlev_bias
XPSt10n snt10n pbt10n vdda vdda sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XRSt10n snt10n 0 0 rppd w=1e-6 l=154e-6
XTt10n vdda 0 inc fbt10n trt10n snt10n 0 nbt10n nct10n pbt10n pct10n harlev_peakdet_trough
XUt10n vdda 0 inoffn trt10n trt10n snt10n 0 nbt10n nct10n pbt10n pct10n harlev_peakdet_trough
XHt10n trt10n 0 cap_cmim w=36.5u l=36.5u
CWt10n trt10n 0 20f
ILt10n vdda trt10n 10n
VMYt10n nt10n trt10n 0
VINJt10n xt10n nt10n 0 ac 1
IINJt10n 0 nt10n 0 ac 0
VMXt10n xt10n fbt10n 0

* trough, 100nA
IBt100n vdda nbt100n 10u
XBt100n vdda 0 pd nbt100n nct100n pbt100n pct100n harlev_bias
XPSt100n snt100n pbt100n vdda vdda sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XRSt100n snt100n 0 0 rppd w=1e-6 l=154e-6
XTt100n vdda 0 inc fbt100n trt100n snt100n 0 nbt100n nct100n pbt100n pct100n harlev_peakdet_trough
XUt100n vdda 0 inoffn trt100n trt100n snt100n 0 nbt100n nct100n pbt100n pct100n harlev_peakdet_trough
XHt100n trt100n 0 cap_cmim w=36.5u l=36.5u
CWt100n trt100n 0 20f
ILt100n vdda trt100n 100n
VMYt100n nt100n trt100n 0
VINJt100n xt100n nt100n 0 ac 1
IINJt100n 0 nt100n 0 ac 0
VMXt100n xt100n fbt100n 0

* trough, 1uA
IBt1u vdda nbt1u 10u
XBt1u vdda 0 pd nbt1u nct1u pbt1u pct1u harlev_bias
XPSt1u snt1u pbt1u vdda vdda sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XRSt1u snt1u 0 0 rppd w=1e-6 l=154e-6
XTt1u vdda 0 inc fbt1u trt1u snt1u 0 nbt1u nct1u pbt1u pct1u harlev_peakdet_trough
XUt1u vdda 0 inoffn trt1u trt1u snt1u 0 nbt1u nct1u pbt1u pct1u harlev_peakdet_trough
XHt1u trt1u 0 cap_cmim w=36.5u l=36.5u
CWt1u trt1u 0 20f
ILt1u vdda trt1u 1u
VMYt1u nt1u trt1u 0
VINJt1u xt1u nt1u 0 ac 1
IINJt1u 0 nt1u 0 ac 0
VMXt1u xt1u fbt1u 0

* trough, 4uA
IBt4u vdda nbt4u 10u
XBt4u vdda 0 pd nbt4u nct4u pbt4u pct4u harlev_bias
XPSt4u snt4u pbt4u vdda vdda sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XRSt4u snt4u 0 0 rppd w=1e-6 l=154e-6
XTt4u vdda 0 inc fbt4u trt4u snt4u 0 nbt4u nct4u pbt4u pct4u harlev_peakdet_trough
XUt4u vdda 0 inoffn trt4u trt4u snt4u 0 nbt4u nct4u pbt4u pct4u harlev_peakdet_trough
XHt4u trt4u 0 cap_cmim w=36.5u l=36.5u
CWt4u trt4u 0 20f
ILt4u vdda trt4u 4u
VMYt4u nt4u trt4u 0
VINJt4u xt4u nt4u 0 ac 1
IINJt4u 0 nt4u 0 ac 0
VMXt4u xt4u fbt4u 0

* mux followers into the auxiliary VGA input, 0.5 pF and wire
IBfp vdda nbfp 10u
XBfp vdda 0 pd nbfp ncfp pbfp pcfp harlev_bias
XFfp vdda 0 inpk fbfp outfp nbfp ncfp pbfp pcfp harlev_mux_follower
CLfp outfp 0 0.5p
CWfp outfp 0 20f
VMYfp nfp outfp 0
VINJfp xfp nfp 0 ac 1
IINJfp 0 nfp 0 ac 0
VMXfp xfp fbfp 0

IBft vdda nbft 10u
XBft vdda 0 pd nbft ncft pbft pcft harlev_bias
XFft vdda 0 intr fbft outft nbft ncft pbft pcft harlev_mux_follower
CLft outft 0 0.5p
CWft outft 0 20f
VMYft nft outft 0
VINJft xft nft 0 ac 1
IINJft 0 nft 0 ac 0
VMXft xft fbft 0

* VRST follower with no capacitor, one detector and both detectors in reset
IBr0 vdda nbr0 10u
XBr0 vdda 0 pd nbr0 ncr0 pbr0 pcr0 harlev_bias
XFr0 vdda 0 vcm fbr0 outr0 nbr0 harlev_cmref_follower
CWr0 outr0 0 20f
VMYr0 nr0 outr0 0
VINJr0 xr0 nr0 0 ac 1
IINJr0 0 nr0 0 ac 0
VMXr0 xr0 fbr0 0

IBr4 vdda nbr4 10u
XBr4 vdda 0 pd nbr4 ncr4 pbr4 pcr4 harlev_bias
XFr4 vdda 0 vcm fbr4 outr4 nbr4 harlev_cmref_follower
CLr4 outr4 0 4p
CWr4 outr4 0 20f
VMYr4 nr4 outr4 0
VINJr4 xr4 nr4 0 ac 1
IINJr4 0 nr4 0 ac 0
VMXr4 xr4 fbr4 0

IBr8 vdda nbr8 10u
XBr8 vdda 0 pd nbr8 ncr8 pbr8 pcr8 harlev_bias
XFr8 vdda 0 vcm fbr8 outr8 nbr8 harlev_cmref_follower
CLr8 outr8 0 8p
CWr8 outr8 0 20f
VMYr8 nr8 outr8 0
VINJr8 xr8 nr8 0 ac 1
IINJr8 0 nr8 0 ac 0
VMXr8 xr8 fbr8 0

* ---- Gain-adjustment loop bias and reference
IBG vdda nbg 10u
XBG vdda 0 pd nbg ncg pbg pcg harlev_bias
VRP rp 0 0.9
VRN rn 0 0.7
RRP rp vrefp 10k
RRN rn vrefn 10k

* ---- Gain-adjustment loop: auxiliary VGA, error amplifier and the main VGA's load on VCTRL.
* Middlebrook's double injection at VCTRL, between the error amplifier (EO) and the VGAs (VC).
* The auxiliary input A steps over the seven envelope levels, which covers the lowest and
* the highest slope of the gain law; the closed loop sets its own operating point.
.param aloop=0.1
VLAP GAP 0 {0.8+aloop/2}
VLAN GAN 0 {0.8-aloop/2}
VLCM GIN 0 0.8

* two copies of the loop: voltage injection in the first, current injection in the second
XGV vdda 0 GIN GIN GOP GON GAP GAN GXP GXN VC nbg harlev_vga
XGE vdda 0 GXP GXN vrefp vrefn pd EO nbg ncg pbg pcg harlev_erramp
CGOP GOP 0 250f
CGON GON 0 250f
VGI VC EO dc 0 ac 1
XHV vdda 0 GIN GIN HOP HON GAP GAN HXP HXN HC nbg harlev_vga
XHE vdda 0 HXP HXN vrefp vrefn pd HO nbg ncg pbg pcg harlev_erramp
CHOP HOP 0 250f
CHON HON 0 250f
VHI HC HO dc 0 ac 0
IHI 0 HC dc 0 ac 1

.control
set num_threads=1

* voltage injection
ac dec 20 1 10g
echo "progress: voltage injection done"
let tvc1n = -v(nc1n)/v(xc1n)
let tvc10n = -v(nc10n)/v(xc10n)
let tvc100n = -v(nc100n)/v(xc100n)
let tvc1u = -v(nc1u)/v(xc1u)
let tvc4u = -v(nc4u)/v(xc4u)
let tvt1n = -v(nt1n)/v(xt1n)
let tvt10n = -v(nt10n)/v(xt10n)
let tvt100n = -v(nt100n)/v(xt100n)
let tvt1u = -v(nt1u)/v(xt1u)
let tvt4u = -v(nt4u)/v(xt4u)
let tvfp = -v(nfp)/v(xfp)
let tvft = -v(nft)/v(xft)
let tvr0 = -v(nr0)/v(xr0)
let tvr4 = -v(nr4)/v(xr4)
let tvr8 = -v(nr8)/v(xr8)

* current injection
alter @vinjc1n[acmag] = 0
alter @iinjc1n[acmag] = 1
alter @vinjc10n[acmag] = 0
alter @iinjc10n[acmag] = 1
alter @vinjc100n[acmag] = 0
alter @iinjc100n[acmag] = 1
alter @vinjc1u[acmag] = 0
alter @iinjc1u[acmag] = 1
alter @vinjc4u[acmag] = 0
alter @iinjc4u[acmag] = 1
alter @vinjt1n[acmag] = 0
alter @iinjt1n[acmag] = 1
alter @vinjt10n[acmag] = 0
alter @iinjt10n[acmag] = 1
alter @vinjt100n[acmag] = 0
alter @iinjt100n[acmag] = 1
alter @vinjt1u[acmag] = 0
alter @iinjt1u[acmag] = 1
alter @vinjt4u[acmag] = 0
alter @iinjt4u[acmag] = 1
alter @vinjfp[acmag] = 0
alter @iinjfp[acmag] = 1
alter @vinjft[acmag] = 0
alter @iinjft[acmag] = 1
alter @vinjr0[acmag] = 0
alter @iinjr0[acmag] = 1
alter @vinjr4[acmag] = 0
alter @iinjr4[acmag] = 1
alter @vinjr8[acmag] = 0
alter @iinjr8[acmag] = 1
ac dec 20 1 10g
echo "progress: current injection done"

* combine and read each crossover
let q = i(vmyc1n)/i(vmxc1n)
let tv = ac1.tvc1n
let r = (tv+1)/(q+1)
let tl = (tv-r)/(1+r)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fcc1n when tmag=1 fall=last
meas ac phc1n find tph at=fcc1n
let pm = 180 + phc1n
let fcm = fcc1n/1e6
echo "pm_crest_1n_deg = $&pm"
echo "fc_crest_1n_mhz = $&fcm"
echo "pm_deg = $&pm"

let q = i(vmyc10n)/i(vmxc10n)
let tv = ac1.tvc10n
let r = (tv+1)/(q+1)
let tl = (tv-r)/(1+r)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fcc10n when tmag=1 fall=last
meas ac phc10n find tph at=fcc10n
let pm = 180 + phc10n
let fcm = fcc10n/1e6
echo "pm_crest_10n_deg = $&pm"
echo "fc_crest_10n_mhz = $&fcm"
echo "pm_deg = $&pm"

let q = i(vmyc100n)/i(vmxc100n)
let tv = ac1.tvc100n
let r = (tv+1)/(q+1)
let tl = (tv-r)/(1+r)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fcc100n when tmag=1 fall=last
meas ac phc100n find tph at=fcc100n
let pm = 180 + phc100n
let fcm = fcc100n/1e6
echo "pm_crest_100n_deg = $&pm"
echo "fc_crest_100n_mhz = $&fcm"
echo "pm_deg = $&pm"

let q = i(vmyc1u)/i(vmxc1u)
let tv = ac1.tvc1u
let r = (tv+1)/(q+1)
let tl = (tv-r)/(1+r)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fcc1u when tmag=1 fall=last
meas ac phc1u find tph at=fcc1u
let pm = 180 + phc1u
let fcm = fcc1u/1e6
echo "pm_crest_1u_deg = $&pm"
echo "fc_crest_1u_mhz = $&fcm"
echo "pm_deg = $&pm"

let q = i(vmyc4u)/i(vmxc4u)
let tv = ac1.tvc4u
let r = (tv+1)/(q+1)
let tl = (tv-r)/(1+r)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fcc4u when tmag=1 fall=last
meas ac phc4u find tph at=fcc4u
let pm = 180 + phc4u
let fcm = fcc4u/1e6
echo "pm_crest_4u_deg = $&pm"
echo "fc_crest_4u_mhz = $&fcm"
echo "pm_deg = $&pm"

let q = i(vmyt1n)/i(vmxt1n)
let tv = ac1.tvt1n
let r = (tv+1)/(q+1)
let tl = (tv-r)/(1+r)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fct1n when tmag=1 fall=last
meas ac pht1n find tph at=fct1n
let pm = 180 + pht1n
let fcm = fct1n/1e6
echo "pm_trough_1n_deg = $&pm"
echo "fc_trough_1n_mhz = $&fcm"
echo "pm_deg = $&pm"

let q = i(vmyt10n)/i(vmxt10n)
let tv = ac1.tvt10n
let r = (tv+1)/(q+1)
let tl = (tv-r)/(1+r)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fct10n when tmag=1 fall=last
meas ac pht10n find tph at=fct10n
let pm = 180 + pht10n
let fcm = fct10n/1e6
echo "pm_trough_10n_deg = $&pm"
echo "fc_trough_10n_mhz = $&fcm"
echo "pm_deg = $&pm"

let q = i(vmyt100n)/i(vmxt100n)
let tv = ac1.tvt100n
let r = (tv+1)/(q+1)
let tl = (tv-r)/(1+r)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fct100n when tmag=1 fall=last
meas ac pht100n find tph at=fct100n
let pm = 180 + pht100n
let fcm = fct100n/1e6
echo "pm_trough_100n_deg = $&pm"
echo "fc_trough_100n_mhz = $&fcm"
echo "pm_deg = $&pm"

let q = i(vmyt1u)/i(vmxt1u)
let tv = ac1.tvt1u
let r = (tv+1)/(q+1)
let tl = (tv-r)/(1+r)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fct1u when tmag=1 fall=last
meas ac pht1u find tph at=fct1u
let pm = 180 + pht1u
let fcm = fct1u/1e6
echo "pm_trough_1u_deg = $&pm"
echo "fc_trough_1u_mhz = $&fcm"
echo "pm_deg = $&pm"

let q = i(vmyt4u)/i(vmxt4u)
let tv = ac1.tvt4u
let r = (tv+1)/(q+1)
let tl = (tv-r)/(1+r)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fct4u when tmag=1 fall=last
meas ac pht4u find tph at=fct4u
let pm = 180 + pht4u
let fcm = fct4u/1e6
echo "pm_trough_4u_deg = $&pm"
echo "fc_trough_4u_mhz = $&fcm"
echo "pm_deg = $&pm"

let q = i(vmyfp)/i(vmxfp)
let tv = ac1.tvfp
let r = (tv+1)/(q+1)
let tl = (tv-r)/(1+r)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fcfp when tmag=1 fall=last
meas ac phfp find tph at=fcfp
let pm = 180 + phfp
let fcm = fcfp/1e6
echo "pm_mux_pk_deg = $&pm"
echo "fc_mux_pk_mhz = $&fcm"
echo "pm_deg = $&pm"

let q = i(vmyft)/i(vmxft)
let tv = ac1.tvft
let r = (tv+1)/(q+1)
let tl = (tv-r)/(1+r)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fcft when tmag=1 fall=last
meas ac phft find tph at=fcft
let pm = 180 + phft
let fcm = fcft/1e6
echo "pm_mux_tr_deg = $&pm"
echo "fc_mux_tr_mhz = $&fcm"
echo "pm_deg = $&pm"

let q = i(vmyr0)/i(vmxr0)
let tv = ac1.tvr0
let r = (tv+1)/(q+1)
let tl = (tv-r)/(1+r)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fcr0 when tmag=1 fall=last
meas ac phr0 find tph at=fcr0
let pm = 180 + phr0
let fcm = fcr0/1e6
echo "pm_vrst_0p_deg = $&pm"
echo "fc_vrst_0p_mhz = $&fcm"
echo "pm_deg = $&pm"

let q = i(vmyr4)/i(vmxr4)
let tv = ac1.tvr4
let r = (tv+1)/(q+1)
let tl = (tv-r)/(1+r)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fcr4 when tmag=1 fall=last
meas ac phr4 find tph at=fcr4
let pm = 180 + phr4
let fcm = fcr4/1e6
echo "pm_vrst_4p_deg = $&pm"
echo "fc_vrst_4p_mhz = $&fcm"
echo "pm_deg = $&pm"

let q = i(vmyr8)/i(vmxr8)
let tv = ac1.tvr8
let r = (tv+1)/(q+1)
let tl = (tv-r)/(1+r)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fcr8 when tmag=1 fall=last
meas ac phr8 find tph at=fcr8
let pm = 180 + phr8
let fcm = fcr8/1e6
echo "pm_vrst_8p_deg = $&pm"
echo "fc_vrst_8p_mhz = $&fcm"
echo "pm_deg = $&pm"

* gain-adjustment loop at the seven envelope levels
echo "progress: gain loop"
foreach app 40 63 100 160 250 400 630
  alterparam aloop = {$app}e-3/2
  reset
  op
  let vcop = v(vc)
  echo "vctrl_loop_{$app}_v = $&vcop"
  ac dec 40 10k 1g
  let tv = -v(eo)/v(vc)
  let ifw = -i(vhi)
  let ti = -ifw/(ifw + 1)
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  * Use fresh measure names each level: a failed measure keeps its old value.
  meas ac fcg{$app} when tdb=0 fall=1
  meas ac phg{$app} find tph when tdb=0 fall=1
  let pm = 180 + phg{$app}
  let fcm = fcg{$app}/1e6
  echo "pm_loop_{$app}_deg = $&pm"
  echo "fc_loop_{$app}_mhz = $&fcm"
  echo "pm_deg = $&pm"
end

.endc
.end
