* HARLEV common-mode reference and reset follower

* Unity-gain follower for VRST, 5 uA, with no systematic offset at 1.08 V.
* Both pair drains sit on matched PMOS diodes, a PMOS mirror sources OUT, and
* a second PMOS mirror feeds a stacked NMOS cascode mirror that sinks it. Both
* PMOS mirror outputs sit near OUT, so their channel-length errors cancel.
* FB is OUT in the reference; the stability bench breaks it there.
.subckt harlev_cmref_follower VDDA VSS IN FB OUT NB

* input pair, 320 um2 of gate each for offset, moderate inversion
* Keep VGS low enough that the pair keeps 0.1 V under its diode at slow with
* a 0.85 V input.
XMA XA IN TF VSS sg13_lv_nmos w=20u l=16u ng=2 as=3.4e-12 ad=3.4e-12 ps=22.68u pd=22.68u
XMB XB FB TF VSS sg13_lv_nmos w=20u l=16u ng=2 as=3.4e-12 ad=3.4e-12 ps=22.68u pd=22.68u

* tail, 2.5 uA
XMTF TF NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u

* PMOS diodes, one per pair drain, wide enough to hold X 0.6 V up at slow_cold
XPA XA XA VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72e-12 ad=2.72e-12 ps=16.68u pd=16.68u
XPB XB XB VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72e-12 ad=2.72e-12 ps=16.68u pd=16.68u

* PMOS mirrors: source OUT from XA, feed the NMOS mirror from XB
XPC OUT XA VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72e-12 ad=2.72e-12 ps=16.68u pd=16.68u
XPD N XB VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72e-12 ad=2.72e-12 ps=16.68u pd=16.68u

* stacked NMOS cascode mirror, input N about 0.7 to 0.8 V, near OUT
* Keep N near OUT: then XPC and XPD see the same source-drain voltage and
* their errors cancel; the cascode holds the sink's lower drain at M.
XNDC N N M VSS sg13_lv_nmos w=2u l=2u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XND M M VSS VSS sg13_lv_nmos w=2u l=8u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XNOC OUT N P VSS sg13_lv_nmos w=2u l=2u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XNO P M VSS VSS sg13_lv_nmos w=2u l=8u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u

* own load keeps the crossover below the mirror poles when no capacitor is in reset
XCRS OUT VSS cap_cmim w=30u l=30u

* wire loads
CW1 XA VSS 5f
CW2 XB VSS 5f
CW3 TF VSS 5f
CW4 N VSS 3f
.ends harlev_cmref_follower

.subckt harlev_cmref VDDA VSS INP INN PD VCM0 VRST NB NC PB PC

* input divider, 100 kohm per side, and its decoupling
XRD1 INP VCM0 VSS rppd w=0.5e-6 l=192e-6
XRD2 VCM0 INN VSS rppd w=0.5e-6 l=192e-6
XCCM VCM0 VSS cap_cmim w=36.5u l=36.5u

* VRST follower and its own load
XF VDDA VSS VCM0 VRST VRST NB harlev_cmref_follower

* power-down switch, VRST to VCM0
XMIP PDB PD VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XMIN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1e-12 ad=0.1e-12 ps=1.28u pd=1.28u
XSWN VRST PD VCM0 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XSWP VRST PDB VCM0 VDDA sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

* wire loads
CW1 VCM0 VSS 20f
CW2 VRST VSS 30f
.ends harlev_cmref
