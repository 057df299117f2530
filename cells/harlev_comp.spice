* HARLEV amplitude comparator

.subckt harlev_comp VDDA VSS PK0 TR0 PK1 TR1 SEL NB NC PB PC

* differential-difference input, 5 uA per pair
* L carries PK0 + TR1 and R carries PK1 + TR0, so R wins when detector 1 holds more.
XMA1 L PK0 TA VSS sg13_lv_nmos w=20u l=1u ng=2 as=3.4e-12 ad=3.4e-12 ps=21.36u pd=21.36u
XMA2 R PK1 TA VSS sg13_lv_nmos w=20u l=1u ng=2 as=3.4e-12 ad=3.4e-12 ps=21.36u pd=21.36u
XMB1 L TR1 TB VSS sg13_lv_nmos w=20u l=1u ng=2 as=3.4e-12 ad=3.4e-12 ps=21.36u pd=21.36u
XMB2 R TR0 TB VSS sg13_lv_nmos w=20u l=1u ng=2 as=3.4e-12 ad=3.4e-12 ps=21.36u pd=21.36u
XMTA TA NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XMTB TB NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

* diode loads with a cross-coupled pair for hysteresis
* The cross pair at 1.2 times the diode width gives about 3 mV of hysteresis;
* the figure rises steeply with that ratio.
XPL L L VDDA VDDA sg13_lv_pmos w=7.5u l=1u as=2.55e-12 ad=2.55e-12 ps=15.68u pd=15.68u
XPR R R VDDA VDDA sg13_lv_pmos w=7.5u l=1u as=2.55e-12 ad=2.55e-12 ps=15.68u pd=15.68u
XXL L R VDDA VDDA sg13_lv_pmos w=9u l=1u as=3.06e-12 ad=3.06e-12 ps=18.68u pd=18.68u
XXR R L VDDA VDDA sg13_lv_pmos w=9u l=1u as=3.06e-12 ad=3.06e-12 ps=18.68u pd=18.68u

* second stage, mirrored to one side
XO1 M1 L VDDA VDDA sg13_lv_pmos w=7.5u l=1u as=2.55e-12 ad=2.55e-12 ps=15.68u pd=15.68u
XO2 M2 R VDDA VDDA sg13_lv_pmos w=7.5u l=1u as=2.55e-12 ad=2.55e-12 ps=15.68u pd=15.68u
XN1 M1 M1 VSS VSS sg13_lv_nmos w=1u l=4u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XN2 M2 M1 VSS VSS sg13_lv_nmos w=1u l=4u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

* output buffer to rail levels
XI1P SB M2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XI1N SB M2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XI2P SEL SB VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XI2N SEL SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u

* wire loads
CW1 L VSS 5f
CW2 R VSS 5f
CW3 M2 VSS 5f
CW4 SEL VSS 10f
.ends harlev_comp
