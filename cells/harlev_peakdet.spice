* HARLEV crest and trough detector

* Folded-cascode NMOS-input transconductor with a current output.
* OUT sinks current while IN is above FB and sources it while IN is below;
* it is accurate for OUT between about 0.45 V and VDDA - 0.4 V.
.subckt harlev_peakdet_ota VDDA VSS IN FB OUT NB NC PB PC

* input pair, 150 um2 of gate each for offset
* Keep L short: the channel charge that moves as the pair steers lands on the
* hold capacitor, and it grows with the square of L.
XM1 D1 FB T VSS sg13_lv_nmos w=75u l=2u ng=4 as=6.38e-12 ad=6.38e-12 ps=80.1u pd=80.1u
XM2 D2 IN T VSS sg13_lv_nmos w=75u l=2u ng=4 as=6.38e-12 ad=6.38e-12 ps=80.1u pd=80.1u

* tail, 3.5 uA, below the fold current so the cascodes never starve
XMT T NB VSS VSS sg13_lv_nmos w=0.7u l=2u as=0.24e-12 ad=0.24e-12 ps=2.08u pd=2.08u

* fold sources, 5 uA each, unit size to keep the load on PB light
XMP1 D1 PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XMP2 D2 PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u

* PMOS cascodes hold D1 and D2 near VDDA - 0.15 V
XMC1 O1 PC D1 VDDA sg13_lv_pmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u
XMC2 OUT PC D2 VDDA sg13_lv_pmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=20.68u pd=20.68u

* wide-swing cascoded NMOS mirror
XMB1 O1 NC B1 VSS sg13_lv_nmos w=4u l=1u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XMB2 OUT NC B2 VSS sg13_lv_nmos w=4u l=1u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XMM1 B1 O1 VSS VSS sg13_lv_nmos w=2u l=4u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XMM2 B2 O1 VSS VSS sg13_lv_nmos w=2u l=4u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u

* wire loads
CW1 T VSS 5f
CW2 D1 VSS 3f
CW3 D2 VSS 3f
CW4 O1 VSS 3f
CW5 OUT VSS 5f
.ends harlev_peakdet_ota

* One crest channel: transconductor, output cascode, release and charger mirror.
* The charger feeds the hold node HOLD; FB is the buffered PK, where the stability
* bench breaks the loop.
.subckt harlev_peakdet_crest VDDA VSS IN FB HOLD RSTB NB NC PB PC
XOTA VDDA VSS IN FB OP NB NC PB PC harlev_peakdet_ota

* output cascode
* The charger gate sits within 0.25 V of VDDA near zero current, above the
* transconductor's range; the cascode holds OP near NC and passes the sink current.
XNC G NC OP VSS sg13_lv_nmos w=4u l=0.5u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u

* standing current through the cascode, about 1 uA
* Keep the cascode's source pole above the loop crossover at nanoampere charging
* currents: matched sinks take the same current out of OP and, through a PMOS
* mirror, put it into G, so the charger mirror never sees it.
XSK OP NB VSS VSS sg13_lv_nmos w=0.5u l=5u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XSR SR NB VSS VSS sg13_lv_nmos w=0.5u l=5u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XSD SR SR VDDA VDDA sg13_lv_pmos w=0.5u l=2u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XSM G SR VDDA VDDA sg13_lv_pmos w=0.5u l=2u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u

* release: once OP rises past about VDDA - 0.4 V the gate goes to VDDA
XHP H OP VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XHN H NB VSS VSS sg13_lv_nmos w=0.15u l=6u as=0.07e-12 ad=0.07e-12 ps=1.08u pd=1.08u
XPU G H VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u

* mirror: diode, charger at twice its width, shunt diode as wide as the diode
* The shunt keeps the gate pole above the loop crossover down to nanoampere
* charging currents; its rhigh source resistor caps what it takes at high current.
XMD G G VDDA VDDA sg13_lv_pmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMC HOLD G VDDA VDDA sg13_lv_pmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
* Keep the shunt narrow: at small errors it takes its share of the OTA current
* from the charger, and a 5:1 shunt left 4 mV of creep in one refresh period.
XMS G G Q VDDA sg13_lv_pmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XRS VDDA Q VSS rhigh w=0.5e-6 l=110e-6

* charger off during reset
XOFF G RSTB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u

* wire loads
CW1 G VSS 5f
CW2 OP VSS 5f
CW3 H VSS 3f
.ends harlev_peakdet_crest

* One trough channel: transconductor and discharger mirror with sources on SN.
* The discharger pulls the hold node HOLD; FB is the buffered TR.
.subckt harlev_peakdet_trough VDDA VSS IN FB HOLD SN RST NB NC PB PC
XOTA VDDA VSS IN FB G NB NC PB PC harlev_peakdet_ota

* mirror: diode, discharger at twice its width, shunt diode at three times it
* The buffer inside the loop costs the trough loop about 10 degrees at 100 nA,
* and the 3:1 shunt takes back 3 of them.
XMD G G SN VSS sg13_lv_nmos w=0.5u l=1u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XMC HOLD G SN VSS sg13_lv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMS G G Q VSS sg13_lv_nmos w=1.5u l=1u as=0.51e-12 ad=0.51e-12 ps=3.68u pd=3.68u
XRS Q SN VSS rhigh w=0.5e-6 l=110e-6

* discharger off during reset
XOFF G RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u

* wire loads
CW1 G VSS 5f
.ends harlev_peakdet_trough

* Crest buffer: folded-cascode NMOS input driving a PMOS source follower, which
* reaches within 70 mV of VDDA. IN is the hold node, OUT the detector's PK.
.subckt harlev_peakdet_buffer_crest VDDA VSS IN OUT NB PBL PCL

* input pair, small: its offset lies inside the detector loop
XM1 D1 IN T VSS sg13_lv_nmos w=10u l=1u ng=2 as=1.7e-12 ad=1.7e-12 ps=11.36u pd=11.36u
XM2 D2 OUT T VSS sg13_lv_nmos w=10u l=1u ng=2 as=1.7e-12 ad=1.7e-12 ps=11.36u pd=11.36u

* tail, 2 uA
XMT T NB VSS VSS sg13_lv_nmos w=0.4u l=2u as=0.14e-12 ad=0.14e-12 ps=1.48u pd=1.48u

* fold sources, 2.5 uA each, in weak inversion from PBL
* Keep the fold drains within 0.15 V of VDDA: at slow the pair's gate reaches
* 1.007 V and its source sits only 0.3 V below it.
XMP1 D1 PBL VDDA VDDA sg13_lv_pmos w=20u l=2u ng=2 as=3.4e-12 ad=3.4e-12 ps=22.68u pd=22.68u
XMP2 D2 PBL VDDA VDDA sg13_lv_pmos w=20u l=2u ng=2 as=3.4e-12 ad=3.4e-12 ps=22.68u pd=22.68u

* PMOS cascodes at the PCL diode's density
XMC1 O1 PCL D1 VDDA sg13_lv_pmos w=4u l=0.5u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XMC2 G PCL D2 VDDA sg13_lv_pmos w=4u l=0.5u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u

* simple long NMOS mirror
* A cascoded mirror would not leave G its 0.28 V floor at slow_cold with 0.75 V.
XMM1 O1 O1 VSS VSS sg13_lv_nmos w=1u l=4u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMM2 G O1 VSS VSS sg13_lv_nmos w=1u l=4u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

* follower, 12 uA, own well tied to OUT so that no body effect moves it
* Its gm into the 0.7 pF of PK sets the buffer's second pole; at the slow crest
* the source device runs in triode with 73 mV across it.
XMSF VSS G OUT OUT sg13_lv_pmos w=20u l=0.5u ng=2 as=3.4e-12 ad=3.4e-12 ps=21.36u pd=21.36u
XMSS OUT PBL VDDA VDDA sg13_lv_pmos w=96u l=2u ng=6 as=10.2e-12 ad=10.2e-12 ps=66u pd=66u

* dominant pole, 0.15 pF
XCG G VSS cap_cmim w=10u l=10u

* wire loads
CW1 T VSS 3f
CW2 G VSS 5f
CW3 OUT VSS 20f
.ends harlev_peakdet_buffer_crest

* Trough buffer: two stages, unity gain, output from 0.59 V (slow_cold) to
* 0.86 V (slow, 0.85 V common mode) with no systematic offset. IN is the hold
* node, OUT the detector's TR.
* The second stage holds the mirror output Y at the diode's voltage X, so both
* pair drains and both mirror devices sit at the same voltages at every supply.
.subckt harlev_peakdet_buffer_trough VDDA VSS IN OUT NB

* input pair, small: its offset lies inside the detector loop
* IN drives the mirror-output side, because the second stage inverts.
XM1 X OUT T VSS sg13_lv_nmos w=10u l=1u ng=2 as=1.7e-12 ad=1.7e-12 ps=11.36u pd=11.36u
XM2 Y IN T VSS sg13_lv_nmos w=10u l=1u ng=2 as=1.7e-12 ad=1.7e-12 ps=11.36u pd=11.36u

* tail, 6 uA
XMT T NB VSS VSS sg13_lv_nmos w=1.2u l=2u as=0.41e-12 ad=0.41e-12 ps=3.08u pd=3.08u

* mirror, short and wide: X near 0.6 V at slow_cold, 0.14 V over T at 0.85 V in
XMPA X X VDDA VDDA sg13_lv_pmos w=8u l=0.5u as=2.72e-12 ad=2.72e-12 ps=16.68u pd=16.68u
XMPB Y X VDDA VDDA sg13_lv_pmos w=8u l=0.5u as=2.72e-12 ad=2.72e-12 ps=16.68u pd=16.68u

* second stage, 12 uA: PMOS at the mirror's current density, so that Y = X
* Make it 1.12 times the density match: the sink's higher drain voltage and
* the stage's lower source-drain voltage would otherwise leave Y 5 to 10 mV
* under X, and TR 0.3 to 0.5 mV low.
XM6 OUT Y VDDA VDDA sg13_lv_pmos w=36u l=0.5u ng=4 as=6.12e-12 ad=6.12e-12 ps=41.36u pd=41.36u
XM7 OUT NB VSS VSS sg13_lv_nmos w=2.4u l=2u as=0.82e-12 ad=0.82e-12 ps=5.48u pd=5.48u

* Miller compensation, 0.3 pF with a 10 kohm zero resistor
* The resistor damps the 0.7 pF load's pole: without it the response peaked
* by 3.2 dB.
XCC Y Z cap_cmim w=14u l=14u
XRZ Z OUT VSS rppd w=0.5e-6 l=19.2e-6

* wire loads
CW1 T VSS 3f
CW2 X VSS 5f
CW3 Y VSS 5f
CW4 OUT VSS 20f
.ends harlev_peakdet_buffer_trough

* Crest-buffer bias: a weak-inversion PMOS gate line PBL, and PCL from a
* cascode diode whose source sits 0.15 V under VDDA.
.subckt harlev_peakdet_bias VDDA VSS NB PBL PCL

* PBL diode, 2 uA at a tenth of the tree's PMOS density
XNB1 PBL NB VSS VSS sg13_lv_nmos w=0.4u l=2u as=0.14e-12 ad=0.14e-12 ps=1.48u pd=1.48u
XPBD PBL PBL VDDA VDDA sg13_lv_pmos w=16u l=2u ng=2 as=2.72e-12 ad=2.72e-12 ps=18.68u pd=18.68u

* PCL diode, 1 uA across about 150 kohm
XRPC VDDA PE VSS rppd w=0.5e-6 l=280e-6
XPCD PCL PCL PE VDDA sg13_lv_pmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XNB2 PCL NB VSS VSS sg13_lv_nmos w=0.2u l=2u as=0.07e-12 ad=0.07e-12 ps=1.08u pd=1.08u

* wire loads
CW1 PBL VSS 20f
CW2 PCL VSS 10f
CW3 PE VSS 3f
.ends harlev_peakdet_bias

.subckt harlev_peakdet VDDA VSS INP INN RST VRST PK TR NB NC PB PC

* reset inverter
XMIP RSTB RST VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMIN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u

* crest and trough channels, one per input, fed back from the buffers
XCP VDDA VSS INP PK HP RSTB NB NC PB PC harlev_peakdet_crest
XCN VDDA VSS INN PK HP RSTB NB NC PB PC harlev_peakdet_crest
XTP VDDA VSS INP TR HT SN RST NB NC PB PC harlev_peakdet_trough
XTN VDDA VSS INN TR HT SN RST NB NC PB PC harlev_peakdet_trough

* buffers inside the loops, and the crest buffer's bias
* The OTA pairs, the comparator and the mux hang on PK and TR, so their gate
* charge no longer lands on the hold nodes.
XBP VDDA VSS HP PK NB PBL PCL harlev_peakdet_buffer_crest
XBT VDDA VSS HT TR NB harlev_peakdet_buffer_trough
XBI VDDA VSS NB PBL PCL harlev_peakdet_bias

* raised trough source, about 0.2 V
* Hold SN above VSS so that an off discharger sees a negative gate-source
* voltage; an NMOS leaks about 10 nA per square at VGS = 0 at fast and 85 C.
XMSB SN PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XRSB SN VSS VSS rppd w=1e-6 l=154e-6

* hold capacitors, 2 pF
XCPK HP VSS cap_cmim w=36.5u l=36.5u
XCTR HT VSS cap_cmim w=36.5u l=36.5u

* reset switches to VRST
XSPK HP RSTB VRST VDDA sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XSNK HP RST VRST VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XSPT HT RSTB VRST VDDA sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XSNT HT RST VRST VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u

* wire loads
CW1 HP VSS 10f
CW2 HT VSS 10f
CW3 SN VSS 10f
CW4 RSTB VSS 5f
CW5 PK VSS 20f
CW6 TR VSS 20f
.ends harlev_peakdet
