* HARLEV VGA stage 2

.subckt harlev_vga_stage2_core VDDA VSS INP INN OUTP OUTN AINP AINN AOUTP AOUTN VCTRL VCM PD NB CMO BG

* power-down inverter
XMIP PDB PD VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* main unit 0
XM0P OUTN INP S0P VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ gm/ID 22; W/L 24 at 6 um2, short: its gate overlap, times its gain, sets stage 1's pole
XM0N OUTP INN S0N VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XRL0P VDDA OUTN VSS rppd w=0.5u l=83.50u $ 42.5 kohm, Is*RL 0.58 V
XRL0N VDDA OUTP VSS rppd w=0.5u l=83.50u
XMB0P OUTN BG VDDA VDDA sg13_lv_pmos w=32u l=4u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u $ weak inversion, saturated at 0.13 V VSD
XMB0N OUTP BG VDDA VDDA sg13_lv_pmos w=32u l=4u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XRC0P OUTN CMS VSS rhigh w=0.5u l=152.67u $ 400 kohm rhigh: half the length quarters the sense node's RC
XRC0N OUTP CMS VSS rhigh w=0.5u l=152.67u
XMS0P S0P SB F0 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u $ 13.75 uA, weak inversion
XMS0N S0N SB F0 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMF0 F0 PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u $ power-down footer
XRF0 S0P S0N VSS rppd w=0.5u l=335.00u $ the lowest gain, -5 dB
XRD00A S0P D00A VSS rppd w=0.5u l=144.50u $ first branch on; branches step 2.2x in conductance from the floor up
XMD00 D00A G4 D00B VSS sg13_lv_nmos w=0.67u l=0.5u as=0.2278p ad=0.2278p ps=2.02u pd=2.02u $ W/L 1.34: W/L times branch length is the same for every switch, so each turns on alike
XRD00B D00B S0N VSS rppd w=0.5u l=144.50u
XRD01A S0P D01A VSS rppd w=0.5u l=67.00u
XMD01 D01A G3 D01B VSS sg13_lv_nmos w=1.44u l=0.5u as=0.4896p ad=0.4896p ps=3.56u pd=3.56u $ W/L 2.9
XRD01B D01B S0N VSS rppd w=0.5u l=67.00u
XRD02A S0P D02A VSS rppd w=0.5u l=31.00u
XMD02 D02A G2 D02B VSS sg13_lv_nmos w=3.1u l=0.5u as=1.054p ad=1.054p ps=6.88u pd=6.88u $ W/L 6.2
XRD02B D02B S0N VSS rppd w=0.5u l=31.00u
XRD03A S0P D03A VSS rppd w=0.5u l=14.30u
XMD03 D03A G1 D03B VSS sg13_lv_nmos w=6.7u l=0.5u as=2.278p ad=2.278p ps=14.08u pd=14.08u $ W/L 13.4
XRD03B D03B S0N VSS rppd w=0.5u l=14.30u
XRD04A S0P D04A VSS rppd w=0.5u l=6.70u $ last branch, the top gain
XMD04 D04A G0 D04B VSS sg13_lv_nmos w=14.4u l=0.5u as=4.896p ad=4.896p ps=29.48u pd=29.48u $ W/L 28.8
XRD04B D04B S0N VSS rppd w=0.5u l=6.70u

* main unit 1
XM1P OUTN INP S1P VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XM1N OUTP INN S1N VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XRL1P VDDA OUTN VSS rppd w=0.5u l=83.50u
XRL1N VDDA OUTP VSS rppd w=0.5u l=83.50u
XMB1P OUTN BG VDDA VDDA sg13_lv_pmos w=32u l=4u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XMB1N OUTP BG VDDA VDDA sg13_lv_pmos w=32u l=4u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XRC1P OUTN CMS VSS rhigh w=0.5u l=152.67u
XRC1N OUTP CMS VSS rhigh w=0.5u l=152.67u
XMS1P S1P SB F1 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMS1N S1N SB F1 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMF1 F1 PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XRF1 S1P S1N VSS rppd w=0.5u l=335.00u
XRD10A S1P D10A VSS rppd w=0.5u l=144.50u
XMD10 D10A G4 D10B VSS sg13_lv_nmos w=0.67u l=0.5u as=0.2278p ad=0.2278p ps=2.02u pd=2.02u
XRD10B D10B S1N VSS rppd w=0.5u l=144.50u
XRD11A S1P D11A VSS rppd w=0.5u l=67.00u
XMD11 D11A G3 D11B VSS sg13_lv_nmos w=1.44u l=0.5u as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XRD11B D11B S1N VSS rppd w=0.5u l=67.00u
XRD12A S1P D12A VSS rppd w=0.5u l=31.00u
XMD12 D12A G2 D12B VSS sg13_lv_nmos w=3.1u l=0.5u as=1.054p ad=1.054p ps=6.88u pd=6.88u
XRD12B D12B S1N VSS rppd w=0.5u l=31.00u
XRD13A S1P D13A VSS rppd w=0.5u l=14.30u
XMD13 D13A G1 D13B VSS sg13_lv_nmos w=6.7u l=0.5u as=2.278p ad=2.278p ps=14.08u pd=14.08u
XRD13B D13B S1N VSS rppd w=0.5u l=14.30u
XRD14A S1P D14A VSS rppd w=0.5u l=6.70u
XMD14 D14A G0 D14B VSS sg13_lv_nmos w=14.4u l=0.5u as=4.896p ad=4.896p ps=29.48u pd=29.48u
XRD14B D14B S1N VSS rppd w=0.5u l=6.70u

* main unit 2
XM2P OUTN INP S2P VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XM2N OUTP INN S2N VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XRL2P VDDA OUTN VSS rppd w=0.5u l=83.50u
XRL2N VDDA OUTP VSS rppd w=0.5u l=83.50u
XMB2P OUTN BG VDDA VDDA sg13_lv_pmos w=32u l=4u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XMB2N OUTP BG VDDA VDDA sg13_lv_pmos w=32u l=4u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XRC2P OUTN CMS VSS rhigh w=0.5u l=152.67u
XRC2N OUTP CMS VSS rhigh w=0.5u l=152.67u
XMS2P S2P SB F2 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMS2N S2N SB F2 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMF2 F2 PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XRF2 S2P S2N VSS rppd w=0.5u l=335.00u
XRD20A S2P D20A VSS rppd w=0.5u l=144.50u
XMD20 D20A G4 D20B VSS sg13_lv_nmos w=0.67u l=0.5u as=0.2278p ad=0.2278p ps=2.02u pd=2.02u
XRD20B D20B S2N VSS rppd w=0.5u l=144.50u
XRD21A S2P D21A VSS rppd w=0.5u l=67.00u
XMD21 D21A G3 D21B VSS sg13_lv_nmos w=1.44u l=0.5u as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XRD21B D21B S2N VSS rppd w=0.5u l=67.00u
XRD22A S2P D22A VSS rppd w=0.5u l=31.00u
XMD22 D22A G2 D22B VSS sg13_lv_nmos w=3.1u l=0.5u as=1.054p ad=1.054p ps=6.88u pd=6.88u
XRD22B D22B S2N VSS rppd w=0.5u l=31.00u
XRD23A S2P D23A VSS rppd w=0.5u l=14.30u
XMD23 D23A G1 D23B VSS sg13_lv_nmos w=6.7u l=0.5u as=2.278p ad=2.278p ps=14.08u pd=14.08u
XRD23B D23B S2N VSS rppd w=0.5u l=14.30u
XRD24A S2P D24A VSS rppd w=0.5u l=6.70u
XMD24 D24A G0 D24B VSS sg13_lv_nmos w=14.4u l=0.5u as=4.896p ad=4.896p ps=29.48u pd=29.48u
XRD24B D24B S2N VSS rppd w=0.5u l=6.70u

* main unit 3
XM3P OUTN INP S3P VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XM3N OUTP INN S3N VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XRL3P VDDA OUTN VSS rppd w=0.5u l=83.50u
XRL3N VDDA OUTP VSS rppd w=0.5u l=83.50u
XMB3P OUTN BG VDDA VDDA sg13_lv_pmos w=32u l=4u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XMB3N OUTP BG VDDA VDDA sg13_lv_pmos w=32u l=4u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XRC3P OUTN CMS VSS rhigh w=0.5u l=152.67u
XRC3N OUTP CMS VSS rhigh w=0.5u l=152.67u
XMS3P S3P SB F3 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMS3N S3N SB F3 VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMF3 F3 PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XRF3 S3P S3N VSS rppd w=0.5u l=335.00u
XRD30A S3P D30A VSS rppd w=0.5u l=144.50u
XMD30 D30A G4 D30B VSS sg13_lv_nmos w=0.67u l=0.5u as=0.2278p ad=0.2278p ps=2.02u pd=2.02u
XRD30B D30B S3N VSS rppd w=0.5u l=144.50u
XRD31A S3P D31A VSS rppd w=0.5u l=67.00u
XMD31 D31A G3 D31B VSS sg13_lv_nmos w=1.44u l=0.5u as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XRD31B D31B S3N VSS rppd w=0.5u l=67.00u
XRD32A S3P D32A VSS rppd w=0.5u l=31.00u
XMD32 D32A G2 D32B VSS sg13_lv_nmos w=3.1u l=0.5u as=1.054p ad=1.054p ps=6.88u pd=6.88u
XRD32B D32B S3N VSS rppd w=0.5u l=31.00u
XRD33A S3P D33A VSS rppd w=0.5u l=14.30u
XMD33 D33A G1 D33B VSS sg13_lv_nmos w=6.7u l=0.5u as=2.278p ad=2.278p ps=14.08u pd=14.08u
XRD33B D33B S3N VSS rppd w=0.5u l=14.30u
XRD34A S3P D34A VSS rppd w=0.5u l=6.70u
XMD34 D34A G0 D34B VSS sg13_lv_nmos w=14.4u l=0.5u as=4.896p ad=4.896p ps=29.48u pd=29.48u
XRD34B D34B S3N VSS rppd w=0.5u l=6.70u

* auxiliary unit, a replica of one main unit
XMAP AOUTN AINP SAP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMAN AOUTP AINN SAN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XRLAP VDDA AOUTN VSS rppd w=0.5u l=83.50u
XRLAN VDDA AOUTP VSS rppd w=0.5u l=83.50u
XMBAP AOUTN BG VDDA VDDA sg13_lv_pmos w=32u l=4u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XMBAN AOUTP BG VDDA VDDA sg13_lv_pmos w=32u l=4u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XRCAP AOUTN CA VSS rhigh w=0.5u l=152.67u
XRCAN AOUTP CA VSS rhigh w=0.5u l=152.67u
XMSAP SAP SB FA VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMSAN SAN SB FA VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMFA FA PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XRFA SAP SAN VSS rppd w=0.5u l=335.00u
XRDA0A SAP DA0A VSS rppd w=0.5u l=144.50u
XMDA0 DA0A G4 DA0B VSS sg13_lv_nmos w=0.67u l=0.5u as=0.2278p ad=0.2278p ps=2.02u pd=2.02u
XRDA0B DA0B SAN VSS rppd w=0.5u l=144.50u
XRDA1A SAP DA1A VSS rppd w=0.5u l=67.00u
XMDA1 DA1A G3 DA1B VSS sg13_lv_nmos w=1.44u l=0.5u as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
XRDA1B DA1B SAN VSS rppd w=0.5u l=67.00u
XRDA2A SAP DA2A VSS rppd w=0.5u l=31.00u
XMDA2 DA2A G2 DA2B VSS sg13_lv_nmos w=3.1u l=0.5u as=1.054p ad=1.054p ps=6.88u pd=6.88u
XRDA2B DA2B SAN VSS rppd w=0.5u l=31.00u
XRDA3A SAP DA3A VSS rppd w=0.5u l=14.30u
XMDA3 DA3A G1 DA3B VSS sg13_lv_nmos w=6.7u l=0.5u as=2.278p ad=2.278p ps=14.08u pd=14.08u
XRDA3B DA3B SAN VSS rppd w=0.5u l=14.30u
XRDA4A SAP DA4A VSS rppd w=0.5u l=6.70u
XMDA4 DA4A G0 DA4B VSS sg13_lv_nmos w=14.4u l=0.5u as=4.896p ad=4.896p ps=29.48u pd=29.48u
XRDA4B DA4B SAN VSS rppd w=0.5u l=6.70u

* sink bias, one sink finger as diode
XMSB SB LPB VDDA VDDA sg13_lv_pmos w=20.9u l=2u ng=2 as=7.106p ad=3.553p ps=43.16u pd=21.58u $ 3.44 uA from the ladder's PMOS line: 1.31 times XMLD, for the diode's low VSG and XMLN's high drain
XMSD SB SB VSS VSS sg13_lv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one sink finger

* common-mode amplifier
XMCS CD CMS SA VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sense side, gate on the averaged outputs
XMCR CMO VCM SB2 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ reference side, VCM0
XRC0 SA SB2 VSS rppd w=0.5u l=62.87u $ equal tails: outputs at VCM0
XMTS SA NB VSS VSS sg13_lv_nmos w=0.75u l=2u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 3.75 uA
XMTR SB2 NB VSS VSS sg13_lv_nmos w=0.75u l=2u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 3.75 uA
XMCD CD CD VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ low VSG keeps the sense drain saturated at 1.08 V
XMCM CMO CD VDDA VDDA sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPU BG PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ bleeds off in power-down

* gate ladder
XRLADB VCTRL G0 VSS rppd w=0.5u l=115.00u $ 300 mV: this stage turns on first
XMLN LPB NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2.5 uA into the local PMOS diode
XMLD LPB LPB VDDA VDDA sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ W/L 8: low VSG, so the string sources saturate at 0.1 V
XMLS G3 LPB VDDA VDDA sg13_lv_pmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u $ 5 uA down the tap string, saturated to 0.1 V of VSD, so that the taps hold at 1.08 V and low VCTRL
XMLT G4 LPB VDDA VDDA sg13_lv_pmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u $ 5 uA, G4 string, as stiff as XMLS
XRLAD0 G0 G1 VSS rppd w=0.5u l=41.10u $ 107 mV at 5 uA: 80 mV steps let the switch two taps ahead conduct at the 630 mVpp gain
XRLAD1 G1 G2 VSS rppd w=0.5u l=41.10u
XRLAD2 G2 G3 VSS rppd w=0.5u l=41.10u
XRLADT VCTRL G4 VSS rppd w=0.5u l=258.00u $ 670 mV at 5 uA: G4 near 0.72 V with VCTRL at 0 at slow, so that the first switch stays off on the floor down to 0.75 V common mode

* wire loads: none here, the drawn cell's wiring comes from extraction (layout/vga_stage.py)
.ends harlev_vga_stage2_core

.subckt harlev_vga_stage2 VDDA VSS INP INN OUTP OUTN AINP AINN AOUTP AOUTN VCTRL VCM PD NB
XC VDDA VSS INP INN OUTP OUTN AINP AINN AOUTP AOUTN VCTRL VCM PD NB BG BG harlev_vga_stage2_core
.ends harlev_vga_stage2
