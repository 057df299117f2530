HARLEV loop stability: detector loops with their buffers, VRST follower and gain loop

* Middlebrook's method at each loop's feedback gate. Every loop is broken as
*   source side -- VMY -- N -- VINJ -- X -- VMX -- feedback gate
* and built twice: voltage injection in one copy (Tv = -v(N)/v(X)) and current
* injection into N in its twin (Q = i(VMY)/i(VMX)). Then r = (Tv+1)/(Q+1) and
* T = (Tv-r)/(1+r) hold exactly for a linear loop, and the DC operating point
* is untouched.

* Run one operating point and one AC sweep only: ac solves the operating point
* again, and with 22 extracted VGA stages that solve is most of the run time.
* Take KLU for the same reason; the bench has no .noise, which KLU breaks.
.option klu
* Take gmin down by 3 a step rather than 10: with 10 the dynamic gmin stepping fails at
* slow_cold and ngspice falls back on a transient operating point, which leaves the
* nanoampere detector loops unsettled and takes the bench to 40 minutes.
.option gminfactor=3

* the channel and follower subcircuits live in the cell files
.include ../cells/harlev_peakdet.spice
.include ../cells/harlev_comp.spice
.include ../cells/harlev_cmref.spice
.include ../cells/harlev_vga.spice

VDD vdda 0 {vdd}
VPD pd 0 0
VIN inc 0 0.8
VOFP inoffp 0 0.7
VOFN inoffn 0 0.9
VCM vcm 0 0.8

* Each loop has a bias tree of its own, so that no injection reaches another loop.

* crest loop: one channel tracking IN, its twin off, 2 pF, DC load IL from the
* hold node, the buffer inside the loop, and on PK the twin's pair, a comparator
* input, and the mux and auxiliary VGA input (85 fF, 0.13 pF with wires)
.subckt crest_loop vdda pd in inoff params: il=1n vi=1 ii=0
IB vdda nb 10u
XB vdda 0 pd nb nc pb pc harlev_bias
XBI vdda 0 nb pbl pcl harlev_peakdet_bias
XC vdda 0 in fb h vdda nb nc pb pc harlev_peakdet_crest
XD vdda 0 inoff pk h vdda nb nc pb pc harlev_peakdet_crest
XH h 0 cap_cmim w=36.5u l=36.5u
CWH h 0 10f
IL h 0 {il}
XBF vdda 0 h pk nb pbl pcl harlev_peakdet_buffer_crest
XCMP vdda 0 pk cref cref cref sel nb nc pb pc harlev_comp
VCR cref 0 0.8
CW pk 0 20f
CA pk 0 0.13p
VMY n pk 0
VINJ x n 0 ac {vi}
IINJ 0 n 0 ac {ii}
VMX x fb 0
.ends crest_loop

* trough loop: as the crest, with the raised source node of the detector
.subckt trough_loop vdda pd in inoff params: il=1n vi=1 ii=0
IB vdda nb 10u
XB vdda 0 pd nb nc pb pc harlev_bias
XPS sn pb vdda vdda sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XRS sn 0 0 rppd w=1e-6 l=154e-6
XT vdda 0 in fb h sn 0 nb nc pb pc harlev_peakdet_trough
XU vdda 0 inoff tr h sn 0 nb nc pb pc harlev_peakdet_trough
XH h 0 cap_cmim w=36.5u l=36.5u
CWH h 0 10f
IL vdda h {il}
XBF vdda 0 h tr nb harlev_peakdet_buffer_trough
XCMP vdda 0 cref tr cref cref sel nb nc pb pc harlev_comp
VCR cref 0 0.8
CW tr 0 20f
CA tr 0 0.13p
VMY n tr 0
VINJ x n 0 ac {vi}
IINJ 0 n 0 ac {ii}
VMX x fb 0
.ends trough_loop

* VRST follower with CL of 0, 4 pF or 8 pF: no detector, one or both in reset
.subckt vrst_loop vdda pd in params: cl=0 vi=1 ii=0
IB vdda nb 10u
XB vdda 0 pd nb nc pb pc harlev_bias
XF vdda 0 in fb out nb harlev_cmref_follower
CL out 0 {cl}
CW out 0 20f
VMY n out 0
VINJ x n 0 ac {vi}
IINJ 0 n 0 ac {ii}
VMX x fb 0
.ends vrst_loop

* each loop with voltage injection, and its twin (suffix i) with current injection
Xcrest1n vdda pd inc inoffp crest_loop il=1n
Xcrest1ni vdda pd inc inoffp crest_loop il=1n vi=0 ii=1
Xcrest10n vdda pd inc inoffp crest_loop il=10n
Xcrest10ni vdda pd inc inoffp crest_loop il=10n vi=0 ii=1
Xcrest100n vdda pd inc inoffp crest_loop il=100n
Xcrest100ni vdda pd inc inoffp crest_loop il=100n vi=0 ii=1
Xcrest1u vdda pd inc inoffp crest_loop il=1u
Xcrest1ui vdda pd inc inoffp crest_loop il=1u vi=0 ii=1
Xcrest4u vdda pd inc inoffp crest_loop il=4u
Xcrest4ui vdda pd inc inoffp crest_loop il=4u vi=0 ii=1
Xtrough1n vdda pd inc inoffn trough_loop il=1n
Xtrough1ni vdda pd inc inoffn trough_loop il=1n vi=0 ii=1
Xtrough10n vdda pd inc inoffn trough_loop il=10n
Xtrough10ni vdda pd inc inoffn trough_loop il=10n vi=0 ii=1
Xtrough100n vdda pd inc inoffn trough_loop il=100n
Xtrough100ni vdda pd inc inoffn trough_loop il=100n vi=0 ii=1
Xtrough1u vdda pd inc inoffn trough_loop il=1u
Xtrough1ui vdda pd inc inoffn trough_loop il=1u vi=0 ii=1
Xtrough4u vdda pd inc inoffn trough_loop il=4u
Xtrough4ui vdda pd inc inoffn trough_loop il=4u vi=0 ii=1
Xvrst0p vdda pd vcm vrst_loop cl=0
Xvrst0pi vdda pd vcm vrst_loop cl=0 vi=0 ii=1
Xvrst4p vdda pd vcm vrst_loop cl=4p
Xvrst4pi vdda pd vcm vrst_loop cl=4p vi=0 ii=1
Xvrst8p vdda pd vcm vrst_loop cl=8p
Xvrst8pi vdda pd vcm vrst_loop cl=8p vi=0 ii=1

* ---- Gain-adjustment loop: auxiliary VGA, error amplifier and the main VGA's load on VCTRL.
* Middlebrook's double injection at VCTRL, between the error amplifier (EO) and the VGAs (VC).
* The auxiliary input A steps over the seven envelope levels, which covers the lowest and
* the highest slope of the gain law; each closed loop sets its own operating point.
* Each level has two copies of the loop: voltage injection in the first, current injection
* in the second, so one AC run serves both. Every copy has its own bias tree and reference
* resistors, so that no injection reaches another copy.
VRP rp 0 0.9
VRN rn 0 0.7
VLCM gin 0 0.8

* one copy of the loop at auxiliary input AP - AN
.subckt gain_copy vdda pd rp rn gin ap an vc eo
IB vdda nb 10u
XB vdda 0 pd nb nc pb pc harlev_bias
RRP rp rpi 10k
RRN rn rni 10k
XV vdda 0 gin gin op on ap an xp xn vc gin pd nb harlev_vga
XE vdda 0 xp xn rpi rni pd eo nb nc pb pc harlev_erramp
COP op 0 250f
CON on 0 250f
* wire loads of the macro between the auxiliary VGA, the error amplifier and the VGAs
CWX xp 0 10f
CWY xn 0 10f
CWC vc 0 60f
.ends gain_copy

* both copies at A = 2*amp mV differential about 0.8 V
.subckt gain_loop vdda pd rp rn gin params: amp=10m
VAP ap 0 {0.8 + amp}
VAN an 0 {0.8 - amp}
XG vdda pd rp rn gin ap an vcg eo gain_copy
VGI vcg eo dc 0 ac 1
XH vdda pd rp rn gin ap an hc ho gain_copy
VHI hc ho dc 0 ac 0
IHI 0 hc dc 0 ac 1
.ends gain_loop

Xg40 vdda pd rp rn gin gain_loop amp=10m
Xg63 vdda pd rp rn gin gain_loop amp=15.75m
Xg100 vdda pd rp rn gin gain_loop amp=25m
Xg160 vdda pd rp rn gin gain_loop amp=40m
Xg250 vdda pd rp rn gin gain_loop amp=62.5m
Xg400 vdda pd rp rn gin gain_loop amp=100m
Xg630 vdda pd rp rn gin gain_loop amp=157.5m

* ---- VGA common-mode loops: each stage's loop opened between its amplifier's output
* (CMO) and the bleed gates (BG), Middlebrook's double injection as in the gain loop.
* Stage 1 drives a whole stage 2, stage 2 drives 250 fF; VCTRL sits at a low and a high gain.
.subckt cm1_copy vdda pd vcm vct bg cmo
IB vdda nb 10u
XB vdda 0 pd nb nc pb pc harlev_bias
X1 vdda 0 vcm vcm m1p m1n vcm vcm a1p a1n vct vcm pd nb cmo bg harlev_vga_stage1_core
X2 vdda 0 m1p m1n op on a1p a1n ap an vct vcm pd nb harlev_vga_stage2
COP op 0 250f
CON on 0 250f
CAP ap 0 30f
CAN an 0 30f
.ends cm1_copy

.subckt cm2_copy vdda pd vcm vct bg cmo
IB vdda nb 10u
XB vdda 0 pd nb nc pb pc harlev_bias
X1 vdda 0 vcm vcm m1p m1n vcm vcm a1p a1n vct vcm pd nb harlev_vga_stage1
X2 vdda 0 m1p m1n op on a1p a1n ap an vct vcm pd nb cmo bg harlev_vga_stage2_core
COP op 0 250f
CON on 0 250f
CAP ap 0 30f
CAN an 0 30f
.ends cm2_copy

.subckt cm1_loop vdda pd vcm params: vc=0.3
VCT vct 0 {vc}
XG vdda pd vcm vct bgg eo cm1_copy
VGI bgg eo dc 0 ac 1
XH vdda pd vcm vct hc ho cm1_copy
VHI hc ho dc 0 ac 0
IHI 0 hc dc 0 ac 1
.ends cm1_loop

.subckt cm2_loop vdda pd vcm params: vc=0.3
VCT vct 0 {vc}
XG vdda pd vcm vct bgg eo cm2_copy
VGI bgg eo dc 0 ac 1
XH vdda pd vcm vct hc ho cm2_copy
VHI hc ho dc 0 ac 0
IHI 0 hc dc 0 ac 1
.ends cm2_loop

Xcm1lo vdda pd vcm cm1_loop vc=0.3
Xcm1hi vdda pd vcm cm1_loop vc=0.9
Xcm2lo vdda pd vcm cm2_loop vc=0.3
Xcm2hi vdda pd vcm cm2_loop vc=0.9

.control
set num_threads=1

* Check that every detector loop regulates: PK or TR within 5 mV of its input.
* A railed loop has no margin to read, so the run fails after printing.
op
set railed = 0
foreach loop crest1n crest10n crest100n crest1u crest4u crest1ni crest10ni crest100ni crest1ui crest4ui
  let err = (v(x{$loop}.pk) - v(inc)) * 1e3
  let hold = v(x{$loop}.h)
  echo "op_err_{$loop}_mv = $&err"
  echo "op_hold_{$loop}_v = $&hold"
  if abs(err) > 5
    echo "error: loop $loop does not regulate"
    set railed = 1
  end
end
foreach loop trough1n trough10n trough100n trough1u trough4u trough1ni trough10ni trough100ni trough1ui trough4ui
  let err = (v(x{$loop}.tr) - v(inc)) * 1e3
  let hold = v(x{$loop}.h)
  echo "op_err_{$loop}_mv = $&err"
  echo "op_hold_{$loop}_v = $&hold"
  if abs(err) > 5
    echo "error: loop $loop does not regulate"
    set railed = 1
  end
end
echo "progress: operating point checked"

* both injections at once, each in its own copy
ac dec 20 1 10g
echo "progress: AC sweep done"

* gain-adjustment loop at the seven envelope levels
foreach level 40 63 100 160 250 400 630
  let tv = -v(xg{$level}.eo)/v(xg{$level}.vcg)
  let ifw = -i(v.xg{$level}.vhi)
  let ti = -ifw/(ifw + 1)
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac fcg{$level} when tdb=0 fall=1
  meas ac phg{$level} find tph when tdb=0 fall=1
  let pm = 180 + phg{$level}
  let fcm = fcg{$level}/1e6
  echo "pm_loop_{$level}_deg = $&pm"
  echo "fc_loop_{$level}_mhz = $&fcm"
  echo "pm_deg = $&pm"
  * Drop each margin once printed, so that a failed measure cannot reprint it.
  unlet pm fcm
end

* combine and read each crossover
foreach loop crest1n crest10n crest100n crest1u crest4u trough1n trough10n trough100n trough1u trough4u vrst0p vrst4p vrst8p
  let tv = -v(x{$loop}.n)/v(x{$loop}.x)
  let q = i(v.x{$loop}i.vmy)/i(v.x{$loop}i.vmx)
  let r = (tv+1)/(q+1)
  let tl = (tv-r)/(1+r)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  meas ac fc{$loop} when tmag=1 fall=last
  meas ac ph{$loop} find tph at=fc{$loop}
  let pm = 180 + ph{$loop}
  let fcm = fc{$loop}/1e6
  echo "pm_{$loop}_deg = $&pm"
  echo "fc_{$loop}_mhz = $&fcm"
  echo "pm_deg = $&pm"
  unlet pm fcm
end

* VGA common-mode loops
foreach cml cm1lo cm1hi cm2lo cm2hi
  let tv = -v(x{$cml}.eo)/v(x{$cml}.bgg)
  let ifw = -i(v.x{$cml}.vhi)
  let ti = -ifw/(ifw + 1)
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac fcv{$cml} when tdb=0 fall=1
  meas ac phv{$cml} find tph when tdb=0 fall=1
  let pm = 180 + phv{$cml}
  let fcm = fcv{$cml}/1e6
  let t0 = tdb[0]
  echo "pm_{$cml}_deg = $&pm"
  echo "fc_{$cml}_mhz = $&fcm"
  echo "dc_{$cml}_db = $&t0"
  echo "pm_deg = $&pm"
  unlet pm fcm t0
end

if $railed = 1
  echo "error: a detector loop did not regulate at its operating point"
  quit 1
end
.endc
.end
