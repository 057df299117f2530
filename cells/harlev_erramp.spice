* HARLEV error amplifier

* Two-stage Miller amplifier. The input stage is a differential-difference pair of
* degenerated NMOS pairs folded into resistively degenerated PMOS sources; a degenerated
* NMOS mirror turns it single-ended, and an NMOS common-source stage drives VCTRL.
* VCTRL falls when AUXP - AUXN exceeds VREFP - VREFN. Sizes from build/tables.
.subckt harlev_erramp VDDA VSS AUXP AUXN VREFP VREFN PD VCTRL NB NC PB PC

* power-down inverter
XMIP PDB PD VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* pair tails, 10 uA each, mirrored from a local L=8u diode
* Feed the tail diode from a replica of the fold reference, so that the folds and the
* tails share one reference and the folds carry 1.06 to 1.10 tails at every corner. Fed
* from PB, the diode drifted from the folds to 0.99 tails at slow_cold, and an
* overdriven pair then starved both fold nodes into a second operating point.
* The diode keeps its own length: mirrored straight from the L=2u NB line, an L=8u
* tail passed 1.16 units at slow_cold.
* One sink per pair: a sink's mismatch only scales its pair's Gm by a fifth of it, where
* split sinks would enter as their current mismatch times half the degeneration.
XMTP TD FR TS VDDA sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ replica of XMFR, 2.5 uA; its 66 kohm XRTP is with the boosters
XMTD TD TD VSS VSS sg13_lv_nmos w=1.6u l=8u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ a quarter of one tail
XMTA TA TD VSS VSS sg13_lv_nmos w=6.4u l=8u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u $ 51 um2: tails within 1.5%, Gm ratio within 0.3%
XMTB TB TD VSS VSS sg13_lv_nmos w=6.4u l=8u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u

* auxiliary pair and reference pair, one unit device, interleaved A B B A in layout
* The reference pair is crossed, so the output follows (AUXP - AUXN) - (VREFP - VREFN).
XMA1 F1 AUXP SA1 VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 16 um2: 1.4 mV a pair; each 100 fF on AUX costs 4 degrees of loop phase
XMA2 F2 AUXN SA2 VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMB1 F1 VREFN SB1 VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMB2 F2 VREFP SB2 VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* degeneration, 30 kohm a leg: 5 uA times 60 kohm, 0.3 V, keeps 90% of Gm at 250 mV
XRA1 SA1 TA VSS rppd w=1.5u l=174u
XRA2 SA2 TA VSS rppd w=1.5u l=174u
XRB1 SB1 TB VSS rppd w=1.5u l=174u
XRB2 SB2 TB VSS rppd w=1.5u l=174u

* folding sources, 11.2 uA each at typ, 0.17 V across the source resistor
* The resistor sets the current to 0.1%, since a fold mismatch enters through the low
* Gm of the degenerated pairs (0.4 V for each unit of relative mismatch).
* Hold the folds near 1.08 tails: the excess is the mirror's current, and each uA of it
* adds about 0.4 mV to the offset sigma. The booster below covers an overdrive.
XMFR FR FR FRS VDDA sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ reference, 2.5 uA from half an NB unit
XRFR VDDA FRS VSS rppd w=0.6u l=154u $ 66 kohm
XMFN FR NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMF1 F1 FR FS1 VDDA sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 5 reference widths
XRF1 VDDA FS1 VSS rppd w=3u l=172u $ 14.9 kohm: 0.83 uA above a tail at typ, 0.56 uA at slow_cold
XMF2 F2 FR FS2 VDDA sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRF2 VDDA FS2 VSS rppd w=3u l=172u

* PMOS cascodes, 0.83 uA each at typ
XMC1 G1 PC F1 VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 O1 PC F2 VDDA sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* degenerated NMOS mirror, 64 kohm sources, cascoded from NC
* The cascode lifts the first stage's gain above 60 dB, so the output stage's VGS step
* between 10 and 30 uA of ladder current moves the input by under 0.1 mV.
XMN1 B1 G1 N1 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRN1 N1 VSS VSS rppd w=0.5u l=124u $ 64 kohm
XMK1 G1 NC B1 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VGS 0.43 V puts B1 near 0.25 V
XMN2 B2 G1 N2 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRN2 N2 VSS VSS rppd w=0.5u l=124u
XMK2 O1 NC B2 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stage: 40 uA sinks its 20 uA load and the VGA ladders' 20 uA (10 to 30 uA)
XMS VCTRL O1 VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ VGS near 0.45 V at 40 uA keeps the mirror cascode saturated
XML VCTRL PB VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ four PB units, 20 uA, for gm2

* Miller compensation with a nulling resistor
XRZ O1 Z VSS rppd w=1u l=135.4u $ 35 kohm: the zero near 3.6 MHz offsets the auxiliary VGA's poles
XCC Z VCTRL cap_cmim w=29.2u l=29.2u $ 1.27 pF: crossovers 2 to 6.5 MHz over the gain law at typ

* power-down: VCTRL to VSS (lowest gain), fold and tail references off
XMPD VCTRL PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPU O1 PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPF FR PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPT TD PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
CW1 F1 VSS 10f
CW2 F2 VSS 10f
CW3 O1 VSS 10f
CW4 G1 VSS 5f
CW5 VCTRL VSS 30f
CW6 AUXP VSS 10f
CW7 AUXN VSS 10f
CW8 TA VSS 5f
CW9 TB VSS 5f
CW10 FR VSS 10f
CW11 TD VSS 5f

* tail reference resistor, placed last so that the devices above keep their mismatch draws
XRTP VDDA TS VSS rppd w=0.6u l=154u $ 66 kohm, as XRFR

* fold booster on F1
* When an overdriven auxiliary pair asks F1 for more than its fold gives, the mirror's
* current falls. XMX1 copies it; below 0.3 uA of PB current in XMB1L the excess runs
* through XMB1D and two mirrors of four into F1, up to about 2 uA, and holds the pairs
* saturated with about 0.27 uA left in the mirror. XMB1K takes the first 0.3 uA at D1, so that
* the booster leaks under 0.1 nA at regulation and adds no offset.
* F2 has no booster: an overdrive the other way still starves it (failure_erramp_fold_margin.rst).
XMX1 K1 G1 X1 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of XMN1
XRX1 X1 VSS VSS rppd w=0.5u l=124u $ 64 kohm, as XRN1
XMB1L K1 PB VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/16 PB unit, the threshold
XMB1D K1 K1 VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1N D1 K1 VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gain of four
XMB1P D1 D1 VDDA VDDA sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1S F1 D1 VDDA VDDA sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ gain of four into F1
XMB1K D1 PB VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dead band
CW12 K1 VSS 5f
CW13 D1 VSS 5f
.ends harlev_erramp
