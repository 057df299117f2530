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
XMTP TD FR TS VDDA sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ replica of XMFR, 2.5 uA; its 66 kohm XRTP follows the wire loads
XMTD TD TD VSS VSS sg13_lv_nmos w=1.6u l=8u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ a quarter of one tail
XMTA TA TD VSS VSS sg13_lv_nmos w=6.4u l=8u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u $ 51 um2: tails within 1.5%, Gm ratio within 0.3%
XMTB TB TD VSS VSS sg13_lv_nmos w=6.4u l=8u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u

* auxiliary pair and reference pair, one unit device, interleaved A B B A in layout
* The reference pair is crossed, so the output follows (AUXP - AUXN) - (VREFP - VREFN).
XMA1 F1 AUXP SA1 VSS sg13_lv_nmos w=12u l=3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ 36 um2: 0.65 mV a device, 68% of the offset variance
XMA2 F2 AUXN SA2 VSS sg13_lv_nmos w=12u l=3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMB1 F1 VREFN SB1 VSS sg13_lv_nmos w=12u l=3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMB2 F2 VREFP SB2 VSS sg13_lv_nmos w=12u l=3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* degeneration, 30 kohm a leg: 5 uA times 60 kohm, 0.3 V, keeps 90% of Gm at 250 mV
* Draw each leg 3 um wide: the leg that carries the larger current at regulation
* enters at 2.5 mV for each percent, and a 1.5 um leg added 0.27 mV sigma.
XRA1 SA1 TA VSS rppd w=3u l=348u
XRA2 SA2 TA VSS rppd w=3u l=348u
XRB1 SB1 TB VSS rppd w=3u l=348u
XRB2 SB2 TB VSS rppd w=3u l=348u

* folding sources, 11.2 uA each at typ, 0.17 V across the source resistor
* The resistor sets the current to 0.1%, since a fold mismatch enters through the low
* Gm of the degenerated pairs (0.4 V for each unit of relative mismatch).
* Hold the folds near 1.08 tails: the excess is the mirror's current, and the mirror's
* share of the offset grows with it. The boosters below cover an overdrive.
XMFR FR FR FRS VDDA sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ reference, 2.5 uA from half an NB unit
XRFR VDDA FRS VSS rppd w=0.6u l=154u $ 66 kohm
XMFN FR NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMF1 F1 FR FS1 VDDA sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 5 reference widths
XRF1 VDDA FS1 VSS rppd w=6u l=344u $ 14.9 kohm: 0.83 uA above a tail at typ; 6 um wide, 0.12 mV
XMF2 F2 FR FS2 VDDA sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRF2 VDDA FS2 VSS rppd w=6u l=344u

* PMOS cascodes, 0.83 uA each at typ
XMC1 G1 PC F1 VDDA sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 12 um2: 0.15 mV a device; at 2 um F stays high enough for the pairs at 250 mV at slow
XMC2 O1 PC F2 VDDA sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* degenerated NMOS mirror, 160 kohm sources, cascoded from NC
* Degenerate with 0.13 V at 0.83 uA: a mirror device's share falls as 1/(R + 1/gm), from
* 0.85 mV with 64 kohm to 0.49 mV, while its 4 um2 gate keeps the mirror pole high.
* The cascode lifts the first stage's gain above 60 dB, so the output stage's VGS step
* between 10 and 30 uA of ladder current moves the input by under 0.1 mV.
XMN1 B1 G1 N1 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRN1 N1 VSS VSS rppd w=0.5u l=310u $ 160 kohm
XMK1 G1 NC B1 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VGS 0.43 V puts B1 near 0.25 V
XMN2 B2 G1 N2 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRN2 N2 VSS VSS rppd w=0.5u l=310u
XMK2 O1 NC B2 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stage: 40 uA sinks its 20 uA load and the VGA ladders' 20 uA (10 to 30 uA)
XMS VCTRL O1 VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ VGS near 0.45 V at 40 uA keeps the mirror cascode saturated
XML VCTRL PB VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ four PB units, 20 uA, for gm2

* Miller compensation with a nulling resistor
XRZ O1 Z VSS rppd w=1u l=85u $ 22 kohm: with XCS in, 35 kohm ran the 40 mVpp crossover at fast to 13.5 MHz
XCC Z VCTRL cap_cmim w=25.6u l=25.6u $ 0.98 pF: lowest crossover 1.13 MHz (slow, 400 mVpp), least margin 49.4 degrees (fast, 630 mVpp)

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

* fold boosters
* An overdriven auxiliary pair can ask its fold node for more than the fold gives; the
* node then falls and the pairs on it leave saturation. Each booster compares its fold
* node with RS, a replica of a cascode's source at the regulated current density, in a
* pair of 1:4 (about 60 mV of built-in offset). Once the cascode's current falls to a few
* percent, the fold node drops below RS and the narrow side's current, less the 0.3 uA
* that XMB1K or XMB2K takes at D1 or D2, runs through a mirror of twelve into the fold
* node, up to about 6 uA. The cascode of the other side then carries more than this one,
* so the output still moves the right way. Each booster leaks about 0.1 nA at
* regulation. Both fold nodes carry the same booster devices, so their loads match.
XMRC RS PC VSS VDDA sg13_lv_pmos w=1.12u l=2u as=0.38p ad=0.38p ps=2.92u pd=2.92u $ replica of a cascode at its regulated density
XMRI RS PB VDDA VDDA sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.16 uA
XMB1R D1 RS Q1 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of XMB1F
XMB1F VDDA F1 Q1 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1T Q1 NB VSS VSS sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.8 uA
XMB1D D1 D1 VDDA VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1S F1 D1 VDDA VDDA sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ gain of twelve into F1
XMB1K D1 PB VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dead band
XMB2R D2 RS Q2 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2F VDDA F2 Q2 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2T Q2 NB VSS VSS sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2D D2 D2 VDDA VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2S F2 D2 VDDA VDDA sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMB2K D2 PB VDDA VDDA sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
CW12 RS VSS 5f
CW13 D1 VSS 5f
CW14 D2 VSS 5f
CW15 Q1 VSS 5f
CW16 Q2 VSS 5f

* auxiliary pair's lead
* Bypass the auxiliary pair's degeneration above about 10 MHz: the zero cancels the fold
* nodes' pole (a cascode's 1/gm at 0.83 uA on the fold node, near 10 MHz at fast), and the
* pole follows at 1 + gm R times the zero. The capacitor carries no DC, so the offset, the
* Gm ratio and the linear range stay as they were; the reference pair, whose inputs are DC,
* needs none.
XCS SA1 SA2 cap_cmim w=13.4u l=13.4u $ 0.27 pF: 2 x 30 kohm, zero near 10 MHz
.ends harlev_erramp
