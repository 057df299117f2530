* HARLEV VGA stage 1

.subckt harlev_vga_stage1 VDDA VSS INP INN OUTP OUTN AINP AINN AOUTP AOUTN VCTRL NB

* Each unit is a resistively loaded pair whose sources are joined by a floor resistor
* and five rppd branches, each split around an NMOS triode switch so that the switch
* sits at the source common mode. Switch gates come from the ladder below.

* main unit 0
XM0P OUTN INP S0P VSS sg13_lv_nmos w=75u l=2u ng=10 as=15.3p ad=12.75p ps=94.08u pd=78.4u $ gm/ID 25 at 10 uA; 150 um2 for offset
XM0N OUTP INN S0N VSS sg13_lv_nmos w=75u l=2u ng=10 as=15.3p ad=12.75p ps=94.08u pd=78.4u
XRL0P VDDA OUTN VSS rppd w=0.5u l=63.49u $ 32 kohm, I*RL 0.32 V: output CM 0.74 V at slow_cold
XRL0N VDDA OUTP VSS rppd w=0.5u l=63.49u
XMS0P S0P NB VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ 10 uA, two mirror units
XMS0N S0N NB VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XRF0 S0P S0N VSS rppd w=0.5u l=208.91u $ 105 kohm, the lowest gain
XRD00A S0P D00A VSS rppd w=0.5u l=2.29u $ 2.56 kohm branch, the top gain
XMD00 D00A VCTRL D00B VSS sg13_lv_nmos w=14.4u l=0.3u as=4.896p ad=4.896p ps=29.48u pd=29.48u $ W/L 48: top gain at slow
XRD00B D00B S0N VSS rppd w=0.5u l=2.29u
XRD01A S0P D01A VSS rppd w=0.5u l=16.47u $ 16.8 kohm branch
XMD01 D01A G1 D01B VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ W/L 4
XRD01B D01B S0N VSS rppd w=0.5u l=16.47u
XRD02A S0P D02A VSS rppd w=0.5u l=45.26u $ 45.7 kohm branch
XMD02 D02A G2 D02B VSS sg13_lv_nmos w=0.5u l=1.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ W/L 0.31: turns on in strong inversion
XRD02B D02B S0N VSS rppd w=0.5u l=45.26u
XRD03A S0P D03A VSS rppd w=0.5u l=95.36u $ 96 kohm branch
XMD03 D03A G3 D03B VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ W/L 0.15: turns on in strong inversion
XRD03B D03B S0N VSS rppd w=0.5u l=95.36u
XRD04A S0P D04A VSS rppd w=0.5u l=145.17u $ 146 kohm branch: with the floor, the 630 mVpp gain
XMD04 D04A G4 D04B VSS sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ W/L 0.67: fully on at the 630 mVpp gain
XRD04B D04B S0N VSS rppd w=0.5u l=145.17u
C0SP S0P VSS 5f
C0SN S0N VSS 5f

* main unit 1
XM1P OUTN INP S1P VSS sg13_lv_nmos w=75u l=2u ng=10 as=15.3p ad=12.75p ps=94.08u pd=78.4u
XM1N OUTP INN S1N VSS sg13_lv_nmos w=75u l=2u ng=10 as=15.3p ad=12.75p ps=94.08u pd=78.4u
XRL1P VDDA OUTN VSS rppd w=0.5u l=63.49u
XRL1N VDDA OUTP VSS rppd w=0.5u l=63.49u
XMS1P S1P NB VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMS1N S1N NB VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XRF1 S1P S1N VSS rppd w=0.5u l=208.91u
XRD10A S1P D10A VSS rppd w=0.5u l=2.29u
XMD10 D10A VCTRL D10B VSS sg13_lv_nmos w=14.4u l=0.3u as=4.896p ad=4.896p ps=29.48u pd=29.48u
XRD10B D10B S1N VSS rppd w=0.5u l=2.29u
XRD11A S1P D11A VSS rppd w=0.5u l=16.47u
XMD11 D11A G1 D11B VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRD11B D11B S1N VSS rppd w=0.5u l=16.47u
XRD12A S1P D12A VSS rppd w=0.5u l=45.26u
XMD12 D12A G2 D12B VSS sg13_lv_nmos w=0.5u l=1.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRD12B D12B S1N VSS rppd w=0.5u l=45.26u
XRD13A S1P D13A VSS rppd w=0.5u l=95.36u
XMD13 D13A G3 D13B VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRD13B D13B S1N VSS rppd w=0.5u l=95.36u
XRD14A S1P D14A VSS rppd w=0.5u l=145.17u
XMD14 D14A G4 D14B VSS sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRD14B D14B S1N VSS rppd w=0.5u l=145.17u
C1SP S1P VSS 5f
C1SN S1N VSS 5f

* main unit 2
XM2P OUTN INP S2P VSS sg13_lv_nmos w=75u l=2u ng=10 as=15.3p ad=12.75p ps=94.08u pd=78.4u
XM2N OUTP INN S2N VSS sg13_lv_nmos w=75u l=2u ng=10 as=15.3p ad=12.75p ps=94.08u pd=78.4u
XRL2P VDDA OUTN VSS rppd w=0.5u l=63.49u
XRL2N VDDA OUTP VSS rppd w=0.5u l=63.49u
XMS2P S2P NB VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMS2N S2N NB VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XRF2 S2P S2N VSS rppd w=0.5u l=208.91u
XRD20A S2P D20A VSS rppd w=0.5u l=2.29u
XMD20 D20A VCTRL D20B VSS sg13_lv_nmos w=14.4u l=0.3u as=4.896p ad=4.896p ps=29.48u pd=29.48u
XRD20B D20B S2N VSS rppd w=0.5u l=2.29u
XRD21A S2P D21A VSS rppd w=0.5u l=16.47u
XMD21 D21A G1 D21B VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRD21B D21B S2N VSS rppd w=0.5u l=16.47u
XRD22A S2P D22A VSS rppd w=0.5u l=45.26u
XMD22 D22A G2 D22B VSS sg13_lv_nmos w=0.5u l=1.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRD22B D22B S2N VSS rppd w=0.5u l=45.26u
XRD23A S2P D23A VSS rppd w=0.5u l=95.36u
XMD23 D23A G3 D23B VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRD23B D23B S2N VSS rppd w=0.5u l=95.36u
XRD24A S2P D24A VSS rppd w=0.5u l=145.17u
XMD24 D24A G4 D24B VSS sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRD24B D24B S2N VSS rppd w=0.5u l=145.17u
C2SP S2P VSS 5f
C2SN S2N VSS 5f

* main unit 3
XM3P OUTN INP S3P VSS sg13_lv_nmos w=75u l=2u ng=10 as=15.3p ad=12.75p ps=94.08u pd=78.4u
XM3N OUTP INN S3N VSS sg13_lv_nmos w=75u l=2u ng=10 as=15.3p ad=12.75p ps=94.08u pd=78.4u
XRL3P VDDA OUTN VSS rppd w=0.5u l=63.49u
XRL3N VDDA OUTP VSS rppd w=0.5u l=63.49u
XMS3P S3P NB VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMS3N S3N NB VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XRF3 S3P S3N VSS rppd w=0.5u l=208.91u
XRD30A S3P D30A VSS rppd w=0.5u l=2.29u
XMD30 D30A VCTRL D30B VSS sg13_lv_nmos w=14.4u l=0.3u as=4.896p ad=4.896p ps=29.48u pd=29.48u
XRD30B D30B S3N VSS rppd w=0.5u l=2.29u
XRD31A S3P D31A VSS rppd w=0.5u l=16.47u
XMD31 D31A G1 D31B VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRD31B D31B S3N VSS rppd w=0.5u l=16.47u
XRD32A S3P D32A VSS rppd w=0.5u l=45.26u
XMD32 D32A G2 D32B VSS sg13_lv_nmos w=0.5u l=1.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRD32B D32B S3N VSS rppd w=0.5u l=45.26u
XRD33A S3P D33A VSS rppd w=0.5u l=95.36u
XMD33 D33A G3 D33B VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRD33B D33B S3N VSS rppd w=0.5u l=95.36u
XRD34A S3P D34A VSS rppd w=0.5u l=145.17u
XMD34 D34A G4 D34B VSS sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRD34B D34B S3N VSS rppd w=0.5u l=145.17u
C3SP S3P VSS 5f
C3SN S3N VSS 5f

* auxiliary unit, a replica of one main unit
XMAP AOUTN AINP SAP VSS sg13_lv_nmos w=75u l=2u ng=10 as=15.3p ad=12.75p ps=94.08u pd=78.4u
XMAN AOUTP AINN SAN VSS sg13_lv_nmos w=75u l=2u ng=10 as=15.3p ad=12.75p ps=94.08u pd=78.4u
XRLAP VDDA AOUTN VSS rppd w=0.5u l=63.49u
XRLAN VDDA AOUTP VSS rppd w=0.5u l=63.49u
XMSAP SAP NB VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMSAN SAN NB VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XRFA SAP SAN VSS rppd w=0.5u l=208.91u
XRDA0A SAP DA0A VSS rppd w=0.5u l=2.29u
XMDA0 DA0A VCTRL DA0B VSS sg13_lv_nmos w=14.4u l=0.3u as=4.896p ad=4.896p ps=29.48u pd=29.48u
XRDA0B DA0B SAN VSS rppd w=0.5u l=2.29u
XRDA1A SAP DA1A VSS rppd w=0.5u l=16.47u
XMDA1 DA1A G1 DA1B VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRDA1B DA1B SAN VSS rppd w=0.5u l=16.47u
XRDA2A SAP DA2A VSS rppd w=0.5u l=45.26u
XMDA2 DA2A G2 DA2B VSS sg13_lv_nmos w=0.5u l=1.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRDA2B DA2B SAN VSS rppd w=0.5u l=45.26u
XRDA3A SAP DA3A VSS rppd w=0.5u l=95.36u
XMDA3 DA3A G3 DA3B VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRDA3B DA3B SAN VSS rppd w=0.5u l=95.36u
XRDA4A SAP DA4A VSS rppd w=0.5u l=145.17u
XMDA4 DA4A G4 DA4B VSS sg13_lv_nmos w=0.5u l=0.75u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRDA4B DA4B SAN VSS rppd w=0.5u l=145.17u
CASP SAP VSS 5f
CASN SAN VSS 5f

* gate ladder
* Place the taps above VCTRL. PMOS sources push the ladder current into VCTRL, so the
* lowest gate is VCTRL itself and the upper taps crowd against VDDA at the top of the
* range, where a ladder below VCTRL would need gates above VDDA. G4 has its own string
* 0.56 V above VCTRL: the first branch is fully on before G3 wakes, which keeps every
* subthreshold switch out of the 630 mVpp gain.
XMLN LPB NB VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2.5 uA into the local PMOS diode
XMLD LPB LPB VDDA VDDA sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLS G3 LPB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA, 80 mV per 16 kohm step
XMLT G4 LPB VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA, G4 string
XRLAD0 VCTRL G1 VSS rppd w=0.5u l=31.62u
XRLAD1 G1 G2 VSS rppd w=0.5u l=31.62u
XRLAD2 G2 G3 VSS rppd w=0.5u l=31.62u
XRLADT VCTRL G4 VSS rppd w=0.5u l=222.86u $ 0.56 V at 5 uA
CWG1 G1 VSS 5f
CWG2 G2 VSS 5f
CWG3 G3 VSS 5f
CWG4 G4 VSS 5f

* wire loads
CWIP INP VSS 10f
CWIN INN VSS 10f
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
CWAIP AINP VSS 5f
CWAIN AINN VSS 5f
CWAOP AOUTP VSS 5f
CWAON AOUTN VSS 5f
CWCT VCTRL VSS 10f
.ends harlev_vga_stage1
