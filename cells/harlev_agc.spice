* HARLEV automatic gain control macro

* Ping-pong crest/trough detectors predict the output swing through the auxiliary VGA;
* the error amplifier servoes it to VREFP - VREFN and sets the main VGA with the same VCTRL.
* IBIAS is the bias tree's NB line.
.subckt harlev_agc VDDA VDDD VSS INP INN OUTP OUTN VREFP VREFN IBIAS CLK PD READY

* bias and sequencer
XBIAS VDDA VSS PD IBIAS NC PB PC harlev_bias
XSEQ CLK PD RST0 RST1 READY VDDD VSS harlev_seq

* common-mode reference and the two detectors
XCM VDDA VSS INP INN PD VCM0 VRST IBIAS NC PB PC harlev_cmref
XD0 VDDA VSS INP INN RST0 VRST PK0 TR0 IBIAS NC PB PC harlev_peakdet
XD1 VDDA VSS INP INN RST1 VRST PK1 TR1 IBIAS NC PB PC harlev_peakdet

* selection of the larger stored amplitude
XCMP VDDA VSS PK0 TR0 PK1 TR1 SEL IBIAS NC PB PC harlev_comp
XMUX VDDA VSS PK0 TR0 PK1 TR1 SEL RST0 RST1 PK TR IBIAS NC PB PC harlev_mux

* main and auxiliary VGA, error amplifier
XVGA VDDA VSS INP INN OUTP OUTN PK TR AUXP AUXN VCTRL VCM0 PD IBIAS harlev_vga
XEA VDDA VSS AUXP AUXN VREFP VREFN PD VCTRL IBIAS NC PB PC harlev_erramp

* wire loads between blocks
CW1 INP VSS 40f
CW2 INN VSS 40f
CW3 PK VSS 20f
CW4 TR VSS 20f
CW5 VCTRL VSS 60f
CW6 RST0 VSS 15f
CW7 RST1 VSS 15f
CW8 VRST VSS 30f
CW9 IBIAS VSS 40f
CW10 NC VSS 40f
CW11 PB VSS 40f
CW12 PC VSS 40f
CW13 AUXP VSS 10f
CW14 AUXN VSS 10f
CW15 CLK VSS 20f
CW16 PD VSS 20f
CW17 READY VSS 5f
.ends harlev_agc
