* HARLEV detector mux

* The detectors' buffers drive the auxiliary VGA through the gates, so NB, NC,
* PB and PC are not used; they stay for the parent's port list.
.subckt harlev_mux VDDA VSS PK0 TR0 PK1 TR1 SEL RST0 RST1 PK TR NB NC PB PC

* select: detector 1 while RST0, detector 0 while RST1, else SEL
* S = (RST0 or SEL) and not RST1, as two NOR gates
XA1 N1 RST0 A1 VDDA sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XA2 A1 SEL VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XA3 N1 RST0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XA4 N1 SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XB1 S N1 B1 VDDA sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XB2 B1 RST1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XB3 S N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XB4 S RST1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XC1 SB S VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XC2 SB S VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u

* transmission gates, minimum size to keep the switched nodes light
* The buffers restore the charge that a switching edge puts on PK or TR, and
* none of it reaches a hold capacitor.
XG1N PK1 S PK VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XG1P PK1 SB PK VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XG0N PK0 SB PK VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XG0P PK0 S PK VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XH1N TR1 S TR VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XH1P TR1 SB TR VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XH0N TR0 SB TR VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XH0P TR0 S TR VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u

* wire loads
CW1 S VSS 5f
CW2 SB VSS 5f
.ends harlev_mux
