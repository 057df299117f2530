* HARLEV error amplifier

* Two-stage Miller amplifier: a folded-cascode differential-difference input stage
* and an NMOS common-source output.
* VCTRL falls when AUXP - AUXN exceeds VREFP - VREFN. Sizes from build/tables (typ).
.subckt harlev_erramp VDDA VSS AUXP AUXN VREFP VREFN PD VCTRL NB NC PB PC

* power-down inverter
XMIP PDB PD VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XMIN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u

* tail sinks, one mirror unit (5 uA) for each source, cascoded so that the 50 mV
* between the signal and reference common modes moves no current
XMT1 T1 NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMT2 T2 NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMT3 T3 NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMT4 T4 NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMK1 S1 NC T1 VSS sg13_lv_nmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMK2 S2 NC T2 VSS sg13_lv_nmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMK3 S3 NC T3 VSS sg13_lv_nmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMK4 S4 NC T4 VSS sg13_lv_nmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

* signal pair: 20 um2 a device for 0.9 mV sigma; weak inversion, gm/ID about 24
XMA1 F1 AUXP S1 VSS sg13_lv_nmos w=20u l=1u ng=4 as=3.4e-12 ad=3.4e-12 ps=25u pd=25u
XMA2 F2 AUXN S2 VSS sg13_lv_nmos w=20u l=1u ng=4 as=3.4e-12 ad=3.4e-12 ps=25u pd=25u
* reference pair, crossed so that the output follows (AUXP - AUXN) - (VREFP - VREFN)
XMB1 F1 VREFN S3 VSS sg13_lv_nmos w=20u l=1u ng=4 as=3.4e-12 ad=3.4e-12 ps=25u pd=25u
XMB2 F2 VREFP S4 VSS sg13_lv_nmos w=20u l=1u ng=4 as=3.4e-12 ad=3.4e-12 ps=25u pd=25u

* degeneration: 40 kohm rhigh sets Gm near 35 uS; the loop crosses over at 0.3 to 2.7 MHz
XRA S1 S2 VSS rhigh w=0.5e-6 l=14e-6
XRB S3 S4 VSS rhigh w=0.5e-6 l=14e-6

* folding sources, 15 uA each (3 units): 10 uA of the two pairs plus 5 uA down the cascodes
XMF1A F1 PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XMF1B F1 PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XMF1C F1 PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XMF2A F2 PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XMF2B F2 PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XMF2C F2 PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u

* PMOS cascodes hold the pair drains near VDDA - 0.25 V, clear of the 0.97 V input at fast
XMC1 G1 PC F1 VDDA sg13_lv_pmos w=4u l=0.5u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XMC2 O1 PC F2 VDDA sg13_lv_pmos w=4u l=0.5u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u

* cascoded NMOS mirror, one unit a side
XMN1 B1 G1 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMN2 B2 G1 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMNC1 G1 NC B1 VSS sg13_lv_nmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMNC2 O1 NC B2 VSS sg13_lv_nmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

* second stage: NMOS replica of the mirror (8 units, 40 uA at O1 = G1) so that it adds
* no systematic offset while sinking its own 20 uA load and the VGA ladders' 20 uA
XMS1 VCTRL O1 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMS2 VCTRL O1 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMS3 VCTRL O1 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMS4 VCTRL O1 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMS5 VCTRL O1 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMS6 VCTRL O1 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMS7 VCTRL O1 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMS8 VCTRL O1 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XML1 VCTRL PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XML2 VCTRL PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XML3 VCTRL PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XML4 VCTRL PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u

* Miller compensation, 2 pF with a 10 kohm nulling resistor (about 1/gm2)
XRZ O1 Z VSS rppd w=1e-6 l=38e-6
XCC Z VCTRL cap_cmim w=36u l=36u

* power-down: VCTRL to VSS (lowest gain)
XMPD VCTRL PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMPU O1 PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

* wire loads
CW1 F1 VSS 10f
CW2 F2 VSS 10f
CW6 O1 VSS 10f
CW3 VCTRL VSS 30f
CW4 AUXP VSS 10f
CW5 AUXN VSS 10f
.ends harlev_erramp
