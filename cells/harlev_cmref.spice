* HARLEV common-mode reference and reset follower

* Unity-gain follower for VRST, 5 uA.
* FB is OUT in the reference; the stability bench breaks it there.
.subckt harlev_cmref_follower VDDA VSS IN FB OUT NB

* input pair, 320 um2 of gate each for offset
* Keep it long and narrow: a VGS well above threshold puts TF low, so the
* left device stays saturated under X at 1.08 V. At 40u/8u it ran 47 mV from
* triode at slow and VRST sat 28 mV below VCM0.
XMA X IN TF VSS sg13_lv_nmos w=10u l=32u ng=2 as=1.7e-12 ad=1.7e-12 ps=11.36u pd=11.36u
XMB OUT FB TF VSS sg13_lv_nmos w=10u l=32u ng=2 as=1.7e-12 ad=1.7e-12 ps=11.36u pd=11.36u

* mirror load
* The systematic offset is the difference between X and OUT divided by the
* gain. A wider or longer mirror gave more offset at slow, not less.
XMPA X X VDDA VDDA sg13_lv_pmos w=16u l=4u as=5.44e-12 ad=5.44e-12 ps=32.68u pd=32.68u
XMPB OUT X VDDA VDDA sg13_lv_pmos w=16u l=4u as=5.44e-12 ad=5.44e-12 ps=32.68u pd=32.68u

* tail, 5 uA
XMTF TF NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

* own load keeps the crossover below the mirror pole when no capacitor is in reset
XCRS OUT VSS cap_cmim w=17u l=17u

* wire loads
CW1 X VSS 5f
CW2 TF VSS 5f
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
