* HARLEV wake-up copy

* One macro with its drive, wires and loads, for a channel of harlev_seq_bank.
* Icarus runs once per ngspice process, so a wake bench runs its wake-ups side
* by side in one transient, each macro with its own sequencer channel, from the
* operating point with PD high. Expects .param vcm.
.subckt wake_copy VDDA VDDD CLK RFP RFN PD RST0 RST1 READY OUTP OUTN params: trel=0.5u amp=40
VAMP AMP 0 {amp}
XDRV VDDD VDDA RFP RFN AMP PD IBIAS VREFP VREFN INP INN harlev_drive trel={trel} vcm={vcm}
XDUT VDDA 0 INP INN OUTP OUTN VREFP VREFN IBIAS PD RST0 RST1 harlev_core
CW6 RST0 0 15f
CW7 RST1 0 15f
CW15 CLK 0 20f
CW17 READY 0 5f
CLP OUTP 0 250f
CLN OUTN 0 250f
CRDY READY 0 10f
.ends wake_copy
