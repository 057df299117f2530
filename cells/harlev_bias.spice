* HARLEV bias mirror tree

* A mirror unit is sg13_lv_nmos w=1u l=2u (or sg13_lv_pmos w=4u l=2u) carrying 5 uA,
* about 0.2 V of overdrive at typical. Blocks scale the unit by repeated instances or fingers.
* NB is the IBIAS pin itself: the 10 uA input feeds the diode.
.subckt harlev_bias VDDA VSS PD NB NC PB PC

* power-down inverter
XMIP PDB PD VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XMIN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u

* IBIAS diode, two units for 10 uA
XMN0A NB NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMN0B NB NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

* PMOS gate line, 5 uA
XMN1 PB NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMP1 PB PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u

* NMOS cascode gate, diode plus 0.2 V across 40 kohm rppd
XMP2 NC PB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XRNC NC NCD VSS rppd w=0.5e-6 l=75e-6
XMN2 NCD NCD VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

* PMOS cascode gate, diode less 0.2 V across 40 kohm rppd
XMN3 PC NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XRPC PCD PC VSS rppd w=0.5e-6 l=75e-6
XMP3 PCD PCD VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u

* power-down clamps to the off rails
XMSN0 NB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XMSN2 NC PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XMSP1 PB PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XMSP3 PC PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u

* wire loads
CW1 NB VSS 20f
CW2 NC VSS 20f
CW3 PB VSS 20f
CW4 PC VSS 20f
.ends harlev_bias
