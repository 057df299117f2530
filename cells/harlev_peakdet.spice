* HARLEV crest and trough detector

* Folded-cascode NMOS-input OTA with a voltage output.
* OUT falls while IN is above FB. PBL, PCL and NCL come from the detector's own bias.
.subckt harlev_peakdet_ota VDDA VSS IN FB OUT D2 B2 NB PBL PCL NCL

* input pair, 120 um2 of gate each for offset, deep in weak inversion
XM1 D1 FB T VSS sg13_lv_nmos w=60u l=2u ng=6 as=10.2e-12 ad=10.2e-12 ps=67.4u pd=67.4u
XM2 D2 IN T VSS sg13_lv_nmos w=60u l=2u ng=6 as=10.2e-12 ad=10.2e-12 ps=67.4u pd=67.4u

* tail, 1 uA: the pair's gm of about 15 uS over the 0.5 pF current-buffer
* capacitor puts the loop's crossover near 5 MHz
XMT T NB VSS VSS sg13_lv_nmos w=0.2u l=2u as=0.07e-12 ad=0.07e-12 ps=1.08u pd=1.08u

* fold sources, 3 uA each, 192 um2 at the PBL diode's density
* Run them at three times the tail, so that the cascode sources, which take the
* compensation current, move little as the pair steers.
XMP1 D1 PBL VDDA VDDA sg13_lv_pmos w=24u l=8u ng=4 as=4.08e-12 ad=4.08e-12 ps=29.44u pd=29.44u
XMP2 D2 PBL VDDA VDDA sg13_lv_pmos w=24u l=8u ng=4 as=4.08e-12 ad=4.08e-12 ps=29.44u pd=29.44u

* PMOS cascodes at the density of the PCL diode
XMC1 O1 PCL D1 VDDA sg13_lv_pmos w=5u l=0.5u as=1.7e-12 ad=1.7e-12 ps=10.68u pd=10.68u
XMC2 OUT PCL D2 VDDA sg13_lv_pmos w=5u l=0.5u as=1.7e-12 ad=1.7e-12 ps=10.68u pd=10.68u

* wide-swing cascoded NMOS mirror, 36 um2 mirror devices for offset
XMB1 O1 NCL B1 VSS sg13_lv_nmos w=2.5u l=0.5u as=0.85e-12 ad=0.85e-12 ps=6.68u pd=6.68u
XMB2 OUT NCL B2 VSS sg13_lv_nmos w=2.5u l=0.5u as=0.85e-12 ad=0.85e-12 ps=6.68u pd=6.68u
XMM1 B1 O1 VSS VSS sg13_lv_nmos w=3u l=12u as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
XMM2 B2 O1 VSS VSS sg13_lv_nmos w=3u l=12u as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u

* wire loads
CW1 T VSS 5f
CW2 D1 VSS 5f
CW3 D2 VSS 5f
CW4 O1 VSS 3f
CW5 OUT VSS 3f
.ends harlev_peakdet_ota

* Unity buffer: the OTA drives a PMOS source follower, which can reach within
* 70 mV of VDDA. IN is the hold capacitor, OUT the detector output.
.subckt harlev_peakdet_buffer VDDA VSS IN OUT NB PBL PCL NCL

* input pair, small: its offset lies inside the detector loop
XM1 D1 IN T VSS sg13_lv_nmos w=8u l=1u ng=2 as=1.36e-12 ad=1.36e-12 ps=10.68u pd=10.68u
XM2 D2 OUT T VSS sg13_lv_nmos w=8u l=1u ng=2 as=1.36e-12 ad=1.36e-12 ps=10.68u pd=10.68u
XMT T NB VSS VSS sg13_lv_nmos w=0.8u l=2u as=0.27e-12 ad=0.27e-12 ps=2.28u pd=2.28u

* fold sources, 6 uA each, and cascodes
XMP1 D1 PBL VDDA VDDA sg13_lv_pmos w=24u l=4u ng=2 as=4.08e-12 ad=4.08e-12 ps=26.72u pd=26.72u
XMP2 D2 PBL VDDA VDDA sg13_lv_pmos w=24u l=4u ng=2 as=4.08e-12 ad=4.08e-12 ps=26.72u pd=26.72u
XMC1 O1 PCL D1 VDDA sg13_lv_pmos w=8u l=0.5u as=2.72e-12 ad=2.72e-12 ps=16.68u pd=16.68u
XMC2 G PCL D2 VDDA sg13_lv_pmos w=8u l=0.5u as=2.72e-12 ad=2.72e-12 ps=16.68u pd=16.68u

* cascoded NMOS mirror
XMB1 O1 NCL B1 VSS sg13_lv_nmos w=4u l=0.5u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XMB2 G NCL B2 VSS sg13_lv_nmos w=4u l=0.5u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XMM1 B1 O1 VSS VSS sg13_lv_nmos w=2u l=2u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XMM2 B2 O1 VSS VSS sg13_lv_nmos w=2u l=2u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u

* follower, 20 uA, own well tied to OUT so that no body effect moves it
XMSF VSS G OUT OUT sg13_lv_pmos w=40u l=0.5u ng=4 as=6.8e-12 ad=6.8e-12 ps=44.08u pd=44.08u
XMSS OUT PBL VDDA VDDA sg13_lv_pmos w=80u l=4u ng=8 as=13.6e-12 ad=13.6e-12 ps=88.4u pd=88.4u

* dominant pole of the buffer loop
XCG G VSS cap_cmim w=18.3u l=18.3u

* wire loads
CW1 T VSS 3f
CW2 G VSS 5f
CW3 OUT VSS 20f
.ends harlev_peakdet_buffer

* One crest channel: two OTAs, each driving the gate of its own PMOS charger.
* H is the hold capacitor, PK the buffered output that both OTAs compare with.
* The stability bench breaks the loop at FB; in the detector FB is PK.
.subckt harlev_peakdet_crest VDDA VSS INP INN FB H PK RSTB NB PBL PCL NCL NBL
XOP VDDA VSS INP FB GP DP BP NB PBL PCL NCL harlev_peakdet_ota
XON VDDA VSS INN FB GN DN BN NB PBL PCL NCL harlev_peakdet_ota
XCP VDDA VSS GP H BP RSTB harlev_peakdet_crest_charger
XCN VDDA VSS GN H BN RSTB harlev_peakdet_crest_charger
XB VDDA VSS H PK NB PBL PCL NCL harlev_peakdet_buffer
.ends harlev_peakdet_crest

* Charger of the crest channel and its compensation capacitor.
.subckt harlev_peakdet_crest_charger VDDA VSS G H SX RSTB

* charger, 8 uA at slow with the gate 0.3 V above VSS
* In hold the gate rests within about 30 mV of VDDA, where a 2u/1u device leaks
* under 0.5 nA at fast and 85 C into the 6 pF that the hold node carries.
XMA H G VDDA VDDA sg13_lv_pmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u

* compensation: the OTA's output cascode takes the capacitor's current into G
XCC H SX cap_cmim w=36.5u l=36.5u

* charger off during reset
XOFF G RSTB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u

* wire loads
CW1 G VSS 5f
.ends harlev_peakdet_crest_charger

* One trough channel, the crest channel mirrored: NMOS dischargers to VSS.
.subckt harlev_peakdet_trough VDDA VSS INP INN FB H TR RST NB PBL PCL NCL NBL
XOP VDDA VSS INP FB GP DP BP NB PBL PCL NCL harlev_peakdet_ota
XON VDDA VSS INN FB GN DN BN NB PBL PCL NCL harlev_peakdet_ota
XDP VDDA VSS GP H DP RST harlev_peakdet_trough_discharger
XDN VDDA VSS GN H DN RST harlev_peakdet_trough_discharger
XB VDDA VSS H TR NB PBL PCL NCL harlev_peakdet_buffer
.ends harlev_peakdet_trough

* Discharger of the trough channel and its compensation capacitor.
* The OTA output falls while IN is above FB, so the discharger is on while the
* input is below the stored trough.
.subckt harlev_peakdet_trough_discharger VDDA VSS G H SX RST

* stacked discharger, wide so that it stays saturated with H near 0.2 V
XMA H G X VSS sg13_lv_nmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XMB X G VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XMK X G VDDA VDDA sg13_lv_pmos w=0.15u l=10u as=0.05e-12 ad=0.05e-12 ps=0.98u pd=0.98u

* compensation: the OTA's output cascode takes the capacitor's current into G
XCC H SX cap_cmim w=36.5u l=36.5u

* discharger off during reset
XOFF G RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u

* wire loads
CW1 G VSS 5f
CW2 X VSS 2f
.ends harlev_peakdet_trough_discharger

* Detector bias: fold-source gate PBL, cascode gates PCL and NCL from diodes at
* the cascodes' own current density, and a long NMOS gate line NBL.
.subckt harlev_peakdet_bias VDDA VSS NB PBL PCL NCL NBL

* PBL diode, 5 uA at the fold sources' density
XNB1 PBL NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XPBD PBL PBL VDDA VDDA sg13_lv_pmos w=20u l=4u ng=2 as=3.4e-12 ad=3.4e-12 ps=22.68u pd=22.68u

* PCL: cascode diode below 0.2 V across 40 kohm, so the fold drains sit 0.2 V under VDDA
XRPC VDDA PE VSS rppd w=0.5e-6 l=75e-6
XPCD PCL PCL PE VDDA sg13_lv_pmos w=10u l=0.5u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u
XNB2 PCL NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

* NCL: cascode diode above 0.3 V across 60 kohm, so the mirror drains sit at 0.3 V
XPB3 NCL PBL VDDA VDDA sg13_lv_pmos w=20u l=4u ng=2 as=3.4e-12 ad=3.4e-12 ps=22.68u pd=22.68u
XNCD NCL NCL NE VSS sg13_lv_nmos w=5u l=0.5u as=1.7e-12 ad=1.7e-12 ps=10.68u pd=10.68u
XRNC NE VSS VSS rppd w=0.5e-6 l=112e-6

* NBL: long NMOS diode, 5 uA, for the current buffers' sinks
XPB4 NBL PBL VDDA VDDA sg13_lv_pmos w=20u l=4u ng=2 as=3.4e-12 ad=3.4e-12 ps=22.68u pd=22.68u
XNBD NBL NBL VSS VSS sg13_lv_nmos w=2u l=16u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u

* wire loads
CW1 PBL VSS 30f
CW2 PCL VSS 20f
CW3 NCL VSS 20f
CW4 NBL VSS 10f
.ends harlev_peakdet_bias

.subckt harlev_peakdet VDDA VSS INP INN RST VRST PK TR NB NC PB PC

* reset inverter
XMIP RSTB RST VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMIN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u

* own bias; NC, PB and PC of the tree are not used
XBI VDDA VSS NB PBL PCL NCL NBL harlev_peakdet_bias

* crest and trough channels
XCR VDDA VSS INP INN PK HP PK RSTB NB PBL PCL NCL NBL harlev_peakdet_crest
XTR VDDA VSS INP INN TR HT TR RST NB PBL PCL NCL NBL harlev_peakdet_trough

* hold capacitors, 2 pF
XCPK HP VSS cap_cmim w=36.5u l=36.5u
XCTR HT VSS cap_cmim w=36.5u l=36.5u

* reset switches to VRST
* Keep them at 0.5 um: in hold both devices see a reverse gate drive, so their
* leakage is small, and 0.5 um halves the charge they inject.
XSPK HP RSTB VRST VDDA sg13_lv_pmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XSNK HP RST VRST VSS sg13_lv_nmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XSPT HT RSTB VRST VDDA sg13_lv_pmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XSNT HT RST VRST VSS sg13_lv_nmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

* wire loads
CW1 HP VSS 10f
CW2 HT VSS 10f
CW3 PK VSS 20f
CW4 TR VSS 20f
CW5 RSTB VSS 5f
.ends harlev_peakdet
