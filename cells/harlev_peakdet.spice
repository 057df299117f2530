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
* FB is the hold capacitor in the detector; the stability bench breaks it there.
.subckt harlev_peakdet_crest VDDA VSS IN FB PK RSTB NB NC PB PC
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
XMC PK G VDDA VDDA sg13_lv_pmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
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
.subckt harlev_peakdet_trough VDDA VSS IN FB TR SN RST NB NC PB PC
XOTA VDDA VSS IN FB G NB NC PB PC harlev_peakdet_ota

* mirror: diode, discharger at twice its width, shunt diode at twice its width
* The trough loop keeps a 2:1 shunt: at 1:1 its margin at 100 nA fell to 50 degrees.
XMD G G SN VSS sg13_lv_nmos w=0.5u l=1u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XMC TR G SN VSS sg13_lv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMS G G Q VSS sg13_lv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XRS Q SN VSS rhigh w=0.5e-6 l=110e-6

* discharger off during reset
XOFF G RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u

* wire loads
CW1 G VSS 5f
.ends harlev_peakdet_trough

.subckt harlev_peakdet VDDA VSS INP INN RST VRST PK TR NB NC PB PC

* reset inverter
XMIP RSTB RST VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMIN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u

* crest and trough channels, one per input
XCP VDDA VSS INP PK PK RSTB NB NC PB PC harlev_peakdet_crest
XCN VDDA VSS INN PK PK RSTB NB NC PB PC harlev_peakdet_crest
XTP VDDA VSS INP TR TR SN RST NB NC PB PC harlev_peakdet_trough
XTN VDDA VSS INN TR TR SN RST NB NC PB PC harlev_peakdet_trough

* raised trough source, about 0.2 V
* Hold SN above VSS so that an off discharger sees a negative gate-source
* voltage; an NMOS leaks about 10 nA per square at VGS = 0 at fast and 85 C.
XMSB SN PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XRSB SN VSS VSS rppd w=1e-6 l=154e-6

* hold capacitors, 2 pF
XCPK PK VSS cap_cmim w=36.5u l=36.5u
XCTR TR VSS cap_cmim w=36.5u l=36.5u

* reset switches to VRST
XSPK PK RSTB VRST VDDA sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XSNK PK RST VRST VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XSPT TR RSTB VRST VDDA sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XSNT TR RST VRST VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u

* wire loads
CW1 PK VSS 20f
CW2 TR VSS 20f
CW3 SN VSS 10f
CW4 RSTB VSS 5f
.ends harlev_peakdet
