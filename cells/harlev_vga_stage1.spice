* HARLEV VGA stage 1

.subckt harlev_vga_stage1_core VDDA VSS INP INN OUTP OUTN AINP AINN AOUTP AOUTN VCTRL VCM PD NB CMO BG

* power-down inverter
XMIP PDB PD VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* main unit 0
XM0P OUTN INP S0P VSS sg13_lv_nmos w=21u l=2.1u ng=3 as=4.76p ad=4.76p ps=29.36u pd=29.36u $ W/L 10 at 44 um2: sources 40 mV lower than at W/L 20, for the crest device at ff, 85 C; its drains load the output pole
XM0N OUTP INN S0N VSS sg13_lv_nmos w=21u l=2.1u ng=3 as=4.76p ad=4.76p ps=29.36u pd=29.36u
XRL0P VDDA OUTN VSS rppd w=0.5u l=94.30u $ 48 kohm, Is*RL 0.54 V: the bleed still sources at fast, 1.32 V
XRL0N VDDA OUTP VSS rppd w=0.5u l=94.30u
XMB0P OUTN BG VDDA VDDA sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ weak inversion, saturated at 0.13 V VSD; 32 um2 keeps the drain load down
XMB0N OUTP BG VDDA VDDA sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XRC0P OUTN CMS VSS rhigh w=0.5u l=152.67u $ 400 kohm rhigh: at 800 kohm the sense node's pole near 9 MHz left the loop 30 degrees at slow_cold; the auxiliary's pair loads its outputs like the main's
XRC0N OUTP CMS VSS rhigh w=0.5u l=152.67u
XMS0P S0P SB F0 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u $ 11.25 uA, weak inversion for 0.1 V at the trough; 160 um2
XMS0N S0N SB F0 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMF0 F0 PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u $ power-down footer, 2 mV at 22.5 uA
XRF0 S0P S0N VSS rppd w=0.5u l=624.75u $ the lowest gain, -8 dB
XRD00A S0P D00A VSS rppd w=0.5u l=333.01u $ first branch on
XMD00 D00A G4 D00B VSS sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ W/L 0.67
XRD00B D00B S0N VSS rppd w=0.5u l=333.01u
XRD01A S0P D01A VSS rppd w=0.5u l=193.52u
XMD01 D01A G3 D01B VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ W/L 0.15
XRD01B D01B S0N VSS rppd w=0.5u l=193.52u
XRD02A S0P D02A VSS rppd w=0.5u l=109.04u
XMD02 D02A G2 D02B VSS sg13_lv_nmos w=0.5u l=1.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ W/L 0.31
XRD02B D02B S0N VSS rppd w=0.5u l=109.04u
XRD03A S0P D03A VSS rppd w=0.5u l=57.76u
XMD03 D03A G1 D03B VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ W/L 4
XRD03B D03B S0N VSS rppd w=0.5u l=57.76u
XRD04A S0P D04A VSS rppd w=0.5u l=4.00u $ last branch, the top gain; short for +12 dB at slow, 0.85 V, with the W/L 10 pair
XMD04 D04A VCTRL D04B VSS sg13_lv_nmos w=14.4u l=0.3u as=4.896p ad=4.896p ps=29.48u pd=29.48u $ W/L 48
XRD04B D04B S0N VSS rppd w=0.5u l=4.00u

* main unit 1
XM1P OUTN INP S1P VSS sg13_lv_nmos w=21u l=2.1u ng=3 as=4.76p ad=4.76p ps=29.36u pd=29.36u
XM1N OUTP INN S1N VSS sg13_lv_nmos w=21u l=2.1u ng=3 as=4.76p ad=4.76p ps=29.36u pd=29.36u
XRL1P VDDA OUTN VSS rppd w=0.5u l=94.30u
XRL1N VDDA OUTP VSS rppd w=0.5u l=94.30u
XMB1P OUTN BG VDDA VDDA sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XMB1N OUTP BG VDDA VDDA sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XRC1P OUTN CMS VSS rhigh w=0.5u l=152.67u
XRC1N OUTP CMS VSS rhigh w=0.5u l=152.67u
XMS1P S1P SB F1 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMS1N S1N SB F1 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMF1 F1 PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XRF1 S1P S1N VSS rppd w=0.5u l=624.75u
XRD10A S1P D10A VSS rppd w=0.5u l=333.01u
XMD10 D10A G4 D10B VSS sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRD10B D10B S1N VSS rppd w=0.5u l=333.01u
XRD11A S1P D11A VSS rppd w=0.5u l=193.52u
XMD11 D11A G3 D11B VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRD11B D11B S1N VSS rppd w=0.5u l=193.52u
XRD12A S1P D12A VSS rppd w=0.5u l=109.04u
XMD12 D12A G2 D12B VSS sg13_lv_nmos w=0.5u l=1.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRD12B D12B S1N VSS rppd w=0.5u l=109.04u
XRD13A S1P D13A VSS rppd w=0.5u l=57.76u
XMD13 D13A G1 D13B VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRD13B D13B S1N VSS rppd w=0.5u l=57.76u
XRD14A S1P D14A VSS rppd w=0.5u l=4.00u
XMD14 D14A VCTRL D14B VSS sg13_lv_nmos w=14.4u l=0.3u as=4.896p ad=4.896p ps=29.48u pd=29.48u
XRD14B D14B S1N VSS rppd w=0.5u l=4.00u

* main unit 2
XM2P OUTN INP S2P VSS sg13_lv_nmos w=21u l=2.1u ng=3 as=4.76p ad=4.76p ps=29.36u pd=29.36u
XM2N OUTP INN S2N VSS sg13_lv_nmos w=21u l=2.1u ng=3 as=4.76p ad=4.76p ps=29.36u pd=29.36u
XRL2P VDDA OUTN VSS rppd w=0.5u l=94.30u
XRL2N VDDA OUTP VSS rppd w=0.5u l=94.30u
XMB2P OUTN BG VDDA VDDA sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XMB2N OUTP BG VDDA VDDA sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XRC2P OUTN CMS VSS rhigh w=0.5u l=152.67u
XRC2N OUTP CMS VSS rhigh w=0.5u l=152.67u
XMS2P S2P SB F2 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMS2N S2N SB F2 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMF2 F2 PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XRF2 S2P S2N VSS rppd w=0.5u l=624.75u
XRD20A S2P D20A VSS rppd w=0.5u l=333.01u
XMD20 D20A G4 D20B VSS sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRD20B D20B S2N VSS rppd w=0.5u l=333.01u
XRD21A S2P D21A VSS rppd w=0.5u l=193.52u
XMD21 D21A G3 D21B VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRD21B D21B S2N VSS rppd w=0.5u l=193.52u
XRD22A S2P D22A VSS rppd w=0.5u l=109.04u
XMD22 D22A G2 D22B VSS sg13_lv_nmos w=0.5u l=1.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRD22B D22B S2N VSS rppd w=0.5u l=109.04u
XRD23A S2P D23A VSS rppd w=0.5u l=57.76u
XMD23 D23A G1 D23B VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRD23B D23B S2N VSS rppd w=0.5u l=57.76u
XRD24A S2P D24A VSS rppd w=0.5u l=4.00u
XMD24 D24A VCTRL D24B VSS sg13_lv_nmos w=14.4u l=0.3u as=4.896p ad=4.896p ps=29.48u pd=29.48u
XRD24B D24B S2N VSS rppd w=0.5u l=4.00u

* main unit 3
XM3P OUTN INP S3P VSS sg13_lv_nmos w=21u l=2.1u ng=3 as=4.76p ad=4.76p ps=29.36u pd=29.36u
XM3N OUTP INN S3N VSS sg13_lv_nmos w=21u l=2.1u ng=3 as=4.76p ad=4.76p ps=29.36u pd=29.36u
XRL3P VDDA OUTN VSS rppd w=0.5u l=94.30u
XRL3N VDDA OUTP VSS rppd w=0.5u l=94.30u
XMB3P OUTN BG VDDA VDDA sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XMB3N OUTP BG VDDA VDDA sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XRC3P OUTN CMS VSS rhigh w=0.5u l=152.67u
XRC3N OUTP CMS VSS rhigh w=0.5u l=152.67u
XMS3P S3P SB F3 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMS3N S3N SB F3 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMF3 F3 PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XRF3 S3P S3N VSS rppd w=0.5u l=624.75u
XRD30A S3P D30A VSS rppd w=0.5u l=333.01u
XMD30 D30A G4 D30B VSS sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRD30B D30B S3N VSS rppd w=0.5u l=333.01u
XRD31A S3P D31A VSS rppd w=0.5u l=193.52u
XMD31 D31A G3 D31B VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRD31B D31B S3N VSS rppd w=0.5u l=193.52u
XRD32A S3P D32A VSS rppd w=0.5u l=109.04u
XMD32 D32A G2 D32B VSS sg13_lv_nmos w=0.5u l=1.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRD32B D32B S3N VSS rppd w=0.5u l=109.04u
XRD33A S3P D33A VSS rppd w=0.5u l=57.76u
XMD33 D33A G1 D33B VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRD33B D33B S3N VSS rppd w=0.5u l=57.76u
XRD34A S3P D34A VSS rppd w=0.5u l=4.00u
XMD34 D34A VCTRL D34B VSS sg13_lv_nmos w=14.4u l=0.3u as=4.896p ad=4.896p ps=29.48u pd=29.48u
XRD34B D34B S3N VSS rppd w=0.5u l=4.00u

* auxiliary unit, a replica of one main unit
XMAP AOUTN AINP SAP VSS sg13_lv_nmos w=21u l=2.1u ng=3 as=4.76p ad=4.76p ps=29.36u pd=29.36u
XMAN AOUTP AINN SAN VSS sg13_lv_nmos w=21u l=2.1u ng=3 as=4.76p ad=4.76p ps=29.36u pd=29.36u
XRLAP VDDA AOUTN VSS rppd w=0.5u l=94.30u
XRLAN VDDA AOUTP VSS rppd w=0.5u l=94.30u
XMBAP AOUTN BG VDDA VDDA sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XMBAN AOUTP BG VDDA VDDA sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XRCAP AOUTN CA VSS rhigh w=0.5u l=152.67u
XRCAN AOUTP CA VSS rhigh w=0.5u l=152.67u
XMSAP SAP SB FA VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMSAN SAN SB FA VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMFA FA PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XRFA SAP SAN VSS rppd w=0.5u l=574.77u $ 8% under the main floor: the drawn main units gain 0.4 to 0.7 dB more at 2 MHz than at DC on their floor
XRDA0A SAP DA0A VSS rppd w=0.5u l=352.99u $ 6% over the main branch: takes back most of the floor trim once the first switch is on
XMDA0 DA0A G4 DA0B VSS sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRDA0B DA0B SAN VSS rppd w=0.5u l=352.99u
XRDA1A SAP DA1A VSS rppd w=0.5u l=193.52u
XMDA1 DA1A G3 DA1B VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRDA1B DA1B SAN VSS rppd w=0.5u l=193.52u
XRDA2A SAP DA2A VSS rppd w=0.5u l=109.04u
XMDA2 DA2A G2 DA2B VSS sg13_lv_nmos w=0.5u l=1.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRDA2B DA2B SAN VSS rppd w=0.5u l=109.04u
XRDA3A SAP DA3A VSS rppd w=0.5u l=57.76u
XMDA3 DA3A G1 DA3B VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRDA3B DA3B SAN VSS rppd w=0.5u l=57.76u
XRDA4A SAP DA4A VSS rppd w=0.5u l=4.00u
XMDA4 DA4A VCTRL DA4B VSS sg13_lv_nmos w=14.4u l=0.3u as=4.896p ad=4.896p ps=29.48u pd=29.48u
XRDA4B DA4B SAN VSS rppd w=0.5u l=4.00u

* sink bias, one sink finger as diode
XMSB SB LPB VDDA VDDA sg13_lv_pmos w=2.25u l=2u as=0.765p ad=0.765p ps=5.18u pd=5.18u $ 2.81 uA from the ladder's PMOS line
XMSD SB SB VSS VSS sg13_lv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one sink finger

* common-mode amplifier
XMCS CD CMS SA VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sense side, gate on the averaged outputs
XMCR CMO VCM SB2 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ reference side, VCM0
XRC0 SA SB2 VSS rppd w=0.5u l=117.9u $ 60 kohm lowers the loop's crossover to 2.8 to 4.3 MHz; 0.42 uA across it puts the outputs 25 mV above VCM0 (30 mV with the amplifier's own offset), and XMCV's current adds to it
* Raise the outputs' step above VCM0 at low gain where the supply has room: XMCU
* conducts once VDDA - VCM0 passes its threshold (nearly off at slow, where the bleeds
* and the sense device have no room), XMCV passes its current only while VCTRL sits low
* (the 630 and 400 mVpp gains), so that stage 2's crest keeps its room at the 40 mVpp
* gain when hot, and XMCL limits it at 1.32 V. The step at the 630 mVpp gain is about
* 40 mV at slow with 0.85 V and 70 mV at ff, 85 C with 0.75 V (schematic).
XMCL CU LPB VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.4 to 1.5 uA ceiling from the ladder's PMOS line at 1.32 V, in triode below
XMCU CX VCM CU VDDA sg13_lv_pmos w=48u l=2u ng=4 as=12.24p ad=8.16p ps=74.04u pd=49.36u $ W/L 24: 0.65 uA at 1.08 V with 0.28 V of VSG; 90 nA at slow with 0.85 V
XMCV SA VCTRL CX VDDA sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ W/L 0.25: its current halves at VCTRL 0.55 V at 1.08 V, 0.62 V at 1.2 V, 0.70 V at 1.32 V
XMTS SA NB VSS VSS sg13_lv_nmos w=0.67u l=2u as=0.2278p ad=0.2278p ps=2.02u pd=2.02u $ 3.33 uA
XMTR SB2 NB VSS VSS sg13_lv_nmos w=0.83u l=2u as=0.2822p ad=0.2822p ps=2.34u pd=2.34u $ 4.17 uA
XMCD CD CD VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ low VSG keeps the sense drain saturated at 1.08 V
XMCM CMO CD VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPU BG PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ bleeds off in power-down

* gate ladder
XMLN LPB NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2.5 uA into the local PMOS diode
XMLD LPB LPB VDDA VDDA sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLS G3 LPB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA down the tap string
XMLT G4 LPB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA, G4 string
XRLAD0 VCTRL G1 VSS rppd w=0.5u l=15.72u $ 40 mV at 5 uA: the taps follow the pair's sources down
XRLAD1 G1 G2 VSS rppd w=0.5u l=31.43u
XRLAD2 G2 G3 VSS rppd w=0.5u l=31.43u
XRLADT VCTRL G4 VSS rppd w=0.5u l=90.37u $ 230 mV at 5 uA

* wire loads: none here, the drawn cell's wiring comes from extraction (layout/vga_stage.py)
.ends harlev_vga_stage1_core

.subckt harlev_vga_stage1 VDDA VSS INP INN OUTP OUTN AINP AINN AOUTP AOUTN VCTRL VCM PD NB
XC VDDA VSS INP INN OUTP OUTN AINP AINN AOUTP AOUTN VCTRL VCM PD NB BG BG harlev_vga_stage1_core
.ends harlev_vga_stage1
