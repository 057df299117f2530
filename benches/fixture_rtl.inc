* HARLEV whole-macro fixture, sequencer RTL in co-simulation

* As fixture.inc, with the analog core of the macro and the sequencer's RTL
* (seq_rtl.inc) in place of its kit-cell netlist. RST0, RST1 and READY are
* top-level nets here. Expects .param trel and vcm, and a source VAMP on node AMP.

* macro parents
.include ../cells/harlev_vga.spice
.include ../cells/harlev_agc.spice
.include seq_rtl.inc
.include sources.inc

XDRV VDDD VDDA RFP RFN AMP PD IBIAS VREFP VREFN INP INN harlev_drive trel={trel} vcm={vcm}

* sequencer, one channel used
XSEQ CLK PD PD PD PD RST0 RST1 READY R01 R11 Y1 R02 R12 Y2 R03 R13 Y3 VDDD 0
+ harlev_seq_bank

* analog core, the wires of harlev_agc and the loads
XDUT VDDA 0 INP INN OUTP OUTN VREFP VREFN IBIAS PD RST0 RST1 harlev_core
CW6 RST0 0 15f
CW7 RST1 0 15f
CW15 CLK 0 20f
CW17 READY 0 5f
CLP OUTP 0 250f
CLN OUTN 0 250f
CRDY READY 0 10f
