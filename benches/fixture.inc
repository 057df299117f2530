* HARLEV whole-macro fixture

* Expects .param trel (release), vcm (input common mode) and a source VAMP driving
* node AMP with the input amplitude in mVpp differential.

* macro parents
.include ../cells/harlev_vga.spice
.include ../cells/harlev_agc.spice
.include sources.inc

XDRV VDDD VDDA RFP RFN AMP PD IBIAS VREFP VREFN INP INN harlev_drive trel={trel} vcm={vcm}

* macro and its loads
XDUT VDDA VDDD 0 INP INN OUTP OUTN VREFP VREFN IBIAS CLK PD READY harlev_agc
CLP OUTP 0 250f
CLN OUTN 0 250f
CRDY READY 0 10f
