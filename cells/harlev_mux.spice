* HARLEV detector mux and followers

* Two-stage unity-gain follower: folded-cascode NMOS input, PMOS output, 10 uA.
* FB is OUT in the mux; the stability bench breaks it there.
.subckt harlev_mux_follower VDDA VSS IN FB OUT NB NC PB PC

* input pair, small gate on the switched node
XM1 D1 FB T VSS sg13_lv_nmos w=20u l=1u ng=2 as=3.4e-12 ad=3.4e-12 ps=21.36u pd=21.36u
XM2 D2 IN T VSS sg13_lv_nmos w=20u l=1u ng=2 as=3.4e-12 ad=3.4e-12 ps=21.36u pd=21.36u
XMT T NB VSS VSS sg13_lv_nmos w=0.35u l=2u as=0.12e-12 ad=0.12e-12 ps=1.38u pd=1.38u

* fold sources, 2.5 uA each, and cascodes
XMP1 D1 PB VDDA VDDA sg13_lv_pmos w=2u l=2u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XMP2 D2 PB VDDA VDDA sg13_lv_pmos w=2u l=2u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XMC1 O1 PC D1 VDDA sg13_lv_pmos w=5u l=1u as=1.7e-12 ad=1.7e-12 ps=10.68u pd=10.68u
XMC2 O2 PC D2 VDDA sg13_lv_pmos w=5u l=1u as=1.7e-12 ad=1.7e-12 ps=10.68u pd=10.68u

* cascoded NMOS mirror
XMB1 O1 NC B1 VSS sg13_lv_nmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XMB2 O2 NC B2 VSS sg13_lv_nmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XMM1 B1 O1 VSS VSS sg13_lv_nmos w=1u l=4u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMM2 B2 O1 VSS VSS sg13_lv_nmos w=1u l=4u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

* output stage, 5 uA, swings to within 70 mV of VDDA for a 1.01 V crest
XMO OUT O2 VDDA VDDA sg13_lv_pmos w=8u l=0.5u as=2.72e-12 ad=2.72e-12 ps=16.68u pd=16.68u
XMS OUT NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

* Miller compensation with a nulling resistor
XCC O2 CZ cap_cmim w=20u l=20u
XRZ CZ OUT VSS rppd w=1e-6 l=40e-6

* wire loads
CW1 T VSS 3f
CW2 O2 VSS 5f
CW3 OUT VSS 20f
.ends harlev_mux_follower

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
XG1N PK1 S PKM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XG1P PK1 SB PKM VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XG0N PK0 SB PKM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XG0P PK0 S PKM VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XH1N TR1 S TRM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XH1P TR1 SB TRM VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XH0N TR0 SB TRM VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XH0P TR0 S TRM VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u

* followers to the auxiliary VGA
XFP VDDA VSS PKM PK PK NB NC PB PC harlev_mux_follower
XFT VDDA VSS TRM TR TR NB NC PB PC harlev_mux_follower

* wire loads
CW1 PKM VSS 5f
CW2 TRM VSS 5f
CW3 S VSS 5f
CW4 SB VSS 5f
.ends harlev_mux
