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

* ---- Gain-adjustment loop references
VRP rp 0 0.9
VRN rn 0 0.7

* ---- Gain-adjustment loop: auxiliary VGA, error amplifier and the main VGA's load on VCTRL.
* Middlebrook's double injection at VCTRL, between the error amplifier (EO) and the VGAs (VC).
* The auxiliary input A steps over the seven envelope levels, which covers the lowest and
* the highest slope of the gain law; each closed loop sets its own operating point.
* Each level has two copies of the loop: voltage injection in the first, current injection
* in the second, so one AC run serves both. Every copy has its own bias tree and reference
* resistors, so that no injection reaches another copy.
VLCM gin 0 0.8

* gain loop at 40 mVpp
VLAP40 gap40 0 0.81
VLAN40 gan40 0 0.79
IBG40 vdda nbg40 10u
XBG40 vdda 0 pd nbg40 ncg40 pbg40 pcg40 harlev_bias
RRPG40 rp rpg40 10k
RRNG40 rn rng40 10k
XGV40 vdda 0 gin gin gop40 gon40 gap40 gan40 gxp40 gxn40 vc40 nbg40 harlev_vga
XGE40 vdda 0 gxp40 gxn40 rpg40 rng40 pd eo40 nbg40 ncg40 pbg40 pcg40 harlev_erramp
CGOP40 gop40 0 250f
CGON40 gon40 0 250f
VGI40 vc40 eo40 dc 0 ac 1
IBH40 vdda nbh40 10u
XBH40 vdda 0 pd nbh40 nch40 pbh40 pch40 harlev_bias
RRPH40 rp rph40 10k
RRNH40 rn rnh40 10k
XHV40 vdda 0 gin gin hop40 hon40 gap40 gan40 hxp40 hxn40 hc40 nbh40 harlev_vga
XHE40 vdda 0 hxp40 hxn40 rph40 rnh40 pd ho40 nbh40 nch40 pbh40 pch40 harlev_erramp
CHOP40 hop40 0 250f
CHON40 hon40 0 250f
VHI40 hc40 ho40 dc 0 ac 0
IHI40 0 hc40 dc 0 ac 1

* gain loop at 63 mVpp
VLAP63 gap63 0 0.81575
VLAN63 gan63 0 0.78425
IBG63 vdda nbg63 10u
XBG63 vdda 0 pd nbg63 ncg63 pbg63 pcg63 harlev_bias
RRPG63 rp rpg63 10k
RRNG63 rn rng63 10k
XGV63 vdda 0 gin gin gop63 gon63 gap63 gan63 gxp63 gxn63 vc63 nbg63 harlev_vga
XGE63 vdda 0 gxp63 gxn63 rpg63 rng63 pd eo63 nbg63 ncg63 pbg63 pcg63 harlev_erramp
CGOP63 gop63 0 250f
CGON63 gon63 0 250f
VGI63 vc63 eo63 dc 0 ac 1
IBH63 vdda nbh63 10u
XBH63 vdda 0 pd nbh63 nch63 pbh63 pch63 harlev_bias
RRPH63 rp rph63 10k
RRNH63 rn rnh63 10k
XHV63 vdda 0 gin gin hop63 hon63 gap63 gan63 hxp63 hxn63 hc63 nbh63 harlev_vga
XHE63 vdda 0 hxp63 hxn63 rph63 rnh63 pd ho63 nbh63 nch63 pbh63 pch63 harlev_erramp
CHOP63 hop63 0 250f
CHON63 hon63 0 250f
VHI63 hc63 ho63 dc 0 ac 0
IHI63 0 hc63 dc 0 ac 1

* gain loop at 100 mVpp
VLAP100 gap100 0 0.825
VLAN100 gan100 0 0.775
IBG100 vdda nbg100 10u
XBG100 vdda 0 pd nbg100 ncg100 pbg100 pcg100 harlev_bias
RRPG100 rp rpg100 10k
RRNG100 rn rng100 10k
XGV100 vdda 0 gin gin gop100 gon100 gap100 gan100 gxp100 gxn100 vc100 nbg100 harlev_vga
XGE100 vdda 0 gxp100 gxn100 rpg100 rng100 pd eo100 nbg100 ncg100 pbg100 pcg100 harlev_erramp
CGOP100 gop100 0 250f
CGON100 gon100 0 250f
VGI100 vc100 eo100 dc 0 ac 1
IBH100 vdda nbh100 10u
XBH100 vdda 0 pd nbh100 nch100 pbh100 pch100 harlev_bias
RRPH100 rp rph100 10k
RRNH100 rn rnh100 10k
XHV100 vdda 0 gin gin hop100 hon100 gap100 gan100 hxp100 hxn100 hc100 nbh100 harlev_vga
XHE100 vdda 0 hxp100 hxn100 rph100 rnh100 pd ho100 nbh100 nch100 pbh100 pch100 harlev_erramp
CHOP100 hop100 0 250f
CHON100 hon100 0 250f
VHI100 hc100 ho100 dc 0 ac 0
IHI100 0 hc100 dc 0 ac 1

* gain loop at 160 mVpp
VLAP160 gap160 0 0.84
VLAN160 gan160 0 0.76
IBG160 vdda nbg160 10u
XBG160 vdda 0 pd nbg160 ncg160 pbg160 pcg160 harlev_bias
RRPG160 rp rpg160 10k
RRNG160 rn rng160 10k
XGV160 vdda 0 gin gin gop160 gon160 gap160 gan160 gxp160 gxn160 vc160 nbg160 harlev_vga
XGE160 vdda 0 gxp160 gxn160 rpg160 rng160 pd eo160 nbg160 ncg160 pbg160 pcg160 harlev_erramp
CGOP160 gop160 0 250f
CGON160 gon160 0 250f
VGI160 vc160 eo160 dc 0 ac 1
IBH160 vdda nbh160 10u
XBH160 vdda 0 pd nbh160 nch160 pbh160 pch160 harlev_bias
RRPH160 rp rph160 10k
RRNH160 rn rnh160 10k
XHV160 vdda 0 gin gin hop160 hon160 gap160 gan160 hxp160 hxn160 hc160 nbh160 harlev_vga
XHE160 vdda 0 hxp160 hxn160 rph160 rnh160 pd ho160 nbh160 nch160 pbh160 pch160 harlev_erramp
CHOP160 hop160 0 250f
CHON160 hon160 0 250f
VHI160 hc160 ho160 dc 0 ac 0
IHI160 0 hc160 dc 0 ac 1

* gain loop at 250 mVpp
VLAP250 gap250 0 0.8625
VLAN250 gan250 0 0.7375
IBG250 vdda nbg250 10u
XBG250 vdda 0 pd nbg250 ncg250 pbg250 pcg250 harlev_bias
RRPG250 rp rpg250 10k
RRNG250 rn rng250 10k
XGV250 vdda 0 gin gin gop250 gon250 gap250 gan250 gxp250 gxn250 vc250 nbg250 harlev_vga
XGE250 vdda 0 gxp250 gxn250 rpg250 rng250 pd eo250 nbg250 ncg250 pbg250 pcg250 harlev_erramp
CGOP250 gop250 0 250f
CGON250 gon250 0 250f
VGI250 vc250 eo250 dc 0 ac 1
IBH250 vdda nbh250 10u
XBH250 vdda 0 pd nbh250 nch250 pbh250 pch250 harlev_bias
RRPH250 rp rph250 10k
RRNH250 rn rnh250 10k
XHV250 vdda 0 gin gin hop250 hon250 gap250 gan250 hxp250 hxn250 hc250 nbh250 harlev_vga
XHE250 vdda 0 hxp250 hxn250 rph250 rnh250 pd ho250 nbh250 nch250 pbh250 pch250 harlev_erramp
CHOP250 hop250 0 250f
CHON250 hon250 0 250f
VHI250 hc250 ho250 dc 0 ac 0
IHI250 0 hc250 dc 0 ac 1

* gain loop at 400 mVpp
VLAP400 gap400 0 0.9
VLAN400 gan400 0 0.7
IBG400 vdda nbg400 10u
XBG400 vdda 0 pd nbg400 ncg400 pbg400 pcg400 harlev_bias
RRPG400 rp rpg400 10k
RRNG400 rn rng400 10k
XGV400 vdda 0 gin gin gop400 gon400 gap400 gan400 gxp400 gxn400 vc400 nbg400 harlev_vga
XGE400 vdda 0 gxp400 gxn400 rpg400 rng400 pd eo400 nbg400 ncg400 pbg400 pcg400 harlev_erramp
CGOP400 gop400 0 250f
CGON400 gon400 0 250f
VGI400 vc400 eo400 dc 0 ac 1
IBH400 vdda nbh400 10u
XBH400 vdda 0 pd nbh400 nch400 pbh400 pch400 harlev_bias
RRPH400 rp rph400 10k
RRNH400 rn rnh400 10k
XHV400 vdda 0 gin gin hop400 hon400 gap400 gan400 hxp400 hxn400 hc400 nbh400 harlev_vga
XHE400 vdda 0 hxp400 hxn400 rph400 rnh400 pd ho400 nbh400 nch400 pbh400 pch400 harlev_erramp
CHOP400 hop400 0 250f
CHON400 hon400 0 250f
VHI400 hc400 ho400 dc 0 ac 0
IHI400 0 hc400 dc 0 ac 1

* gain loop at 630 mVpp
VLAP630 gap630 0 0.9575
VLAN630 gan630 0 0.6425
IBG630 vdda nbg630 10u
XBG630 vdda 0 pd nbg630 ncg630 pbg630 pcg630 harlev_bias
RRPG630 rp rpg630 10k
RRNG630 rn rng630 10k
XGV630 vdda 0 gin gin gop630 gon630 gap630 gan630 gxp630 gxn630 vc630 nbg630 harlev_vga
XGE630 vdda 0 gxp630 gxn630 rpg630 rng630 pd eo630 nbg630 ncg630 pbg630 pcg630 harlev_erramp
CGOP630 gop630 0 250f
CGON630 gon630 0 250f
VGI630 vc630 eo630 dc 0 ac 1
IBH630 vdda nbh630 10u
XBH630 vdda 0 pd nbh630 nch630 pbh630 pch630 harlev_bias
RRPH630 rp rph630 10k
RRNH630 rn rnh630 10k
XHV630 vdda 0 gin gin hop630 hon630 gap630 gan630 hxp630 hxn630 hc630 nbh630 harlev_vga
XHE630 vdda 0 hxp630 hxn630 rph630 rnh630 pd ho630 nbh630 nch630 pbh630 pch630 harlev_erramp
CHOP630 hop630 0 250f
CHON630 hon630 0 250f
VHI630 hc630 ho630 dc 0 ac 0
IHI630 0 hc630 dc 0 ac 1

.control
set num_threads=1

* voltage injection
ac dec 20 1 10g
echo "progress: voltage injection done"

* gain-adjustment loop at the seven envelope levels, from the same run
let tv = -v(eo40)/v(vc40)
let ifw = -i(vhi40)
let ti = -ifw/(ifw + 1)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fcg40 when tdb=0 fall=1
meas ac phg40 find tph when tdb=0 fall=1
let pm = 180 + phg40
let fcm = fcg40/1e6
echo "pm_loop_40_deg = $&pm"
echo "fc_loop_40_mhz = $&fcm"
echo "pm_deg = $&pm"
unlet pm fcm

let tv = -v(eo63)/v(vc63)
let ifw = -i(vhi63)
let ti = -ifw/(ifw + 1)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fcg63 when tdb=0 fall=1
meas ac phg63 find tph when tdb=0 fall=1
let pm = 180 + phg63
let fcm = fcg63/1e6
echo "pm_loop_63_deg = $&pm"
echo "fc_loop_63_mhz = $&fcm"
echo "pm_deg = $&pm"
unlet pm fcm

let tv = -v(eo100)/v(vc100)
let ifw = -i(vhi100)
let ti = -ifw/(ifw + 1)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fcg100 when tdb=0 fall=1
meas ac phg100 find tph when tdb=0 fall=1
let pm = 180 + phg100
let fcm = fcg100/1e6
echo "pm_loop_100_deg = $&pm"
echo "fc_loop_100_mhz = $&fcm"
echo "pm_deg = $&pm"
unlet pm fcm

let tv = -v(eo160)/v(vc160)
let ifw = -i(vhi160)
let ti = -ifw/(ifw + 1)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fcg160 when tdb=0 fall=1
meas ac phg160 find tph when tdb=0 fall=1
let pm = 180 + phg160
let fcm = fcg160/1e6
echo "pm_loop_160_deg = $&pm"
echo "fc_loop_160_mhz = $&fcm"
echo "pm_deg = $&pm"
unlet pm fcm

let tv = -v(eo250)/v(vc250)
let ifw = -i(vhi250)
let ti = -ifw/(ifw + 1)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fcg250 when tdb=0 fall=1
meas ac phg250 find tph when tdb=0 fall=1
let pm = 180 + phg250
let fcm = fcg250/1e6
echo "pm_loop_250_deg = $&pm"
echo "fc_loop_250_mhz = $&fcm"
echo "pm_deg = $&pm"
unlet pm fcm

let tv = -v(eo400)/v(vc400)
let ifw = -i(vhi400)
let ti = -ifw/(ifw + 1)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fcg400 when tdb=0 fall=1
meas ac phg400 find tph when tdb=0 fall=1
let pm = 180 + phg400
let fcm = fcg400/1e6
echo "pm_loop_400_deg = $&pm"
echo "fc_loop_400_mhz = $&fcm"
echo "pm_deg = $&pm"
unlet pm fcm

let tv = -v(eo630)/v(vc630)
let ifw = -i(vhi630)
let ti = -ifw/(ifw + 1)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fcg630 when tdb=0 fall=1
meas ac phg630 find tph when tdb=0 fall=1
let pm = 180 + phg630
let fcm = fcg630/1e6
echo "pm_loop_630_deg = $&pm"
echo "fc_loop_630_mhz = $&fcm"
echo "pm_deg = $&pm"
unlet pm fcm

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
* Drop each margin once printed, so that a failed measure cannot reprint it.
unlet pm fcm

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
unlet pm fcm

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
unlet pm fcm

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
unlet pm fcm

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
unlet pm fcm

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
unlet pm fcm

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
unlet pm fcm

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
unlet pm fcm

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
unlet pm fcm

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
unlet pm fcm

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
unlet pm fcm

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
unlet pm fcm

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
unlet pm fcm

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
unlet pm fcm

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
unlet pm fcm

.endc
.end
