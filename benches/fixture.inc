* HARLEV whole-macro fixture

* Expects .param trel (release), vcm (input common mode) and a source VAMP driving
* node AMP with the input amplitude in mVpp differential.

* macro parents
.include ../cells/harlev_vga.spice
.include ../cells/harlev_agc.spice

* supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}

* clock, 4 MHz through 50 ohm with 1 ns edges; rising edges at multiples of 250 ns
VCK CKS 0 PULSE(0 {vddd} 0 1n 1n 124n 250n)
RCK CKS CLK 50

* power-down, released at trel; the bias current is off while PD is high
VPD PDS 0 PWL(0 {vddd} {trel} {vddd} {trel+1n} 0)
RPD PDS PD 50
IBIAS VDDA IBIAS PWL(0 0 {trel} 0 {trel+1n} 10u)

* reference, 200 mV about 0.8 V through 10 kohm a pin
VRP RFP 0 0.9
VRN RFN 0 0.7
RRP RFP VREFP 10k
RRN RFN VREFN 10k

* 2 MHz input tone through 500 ohm a side
BSP SP 0 V = {vcm} + v(amp)*0.25e-3*sin(2*pi*2e6*time)
BSN SN 0 V = {vcm} - v(amp)*0.25e-3*sin(2*pi*2e6*time)
RSP SP INP 500
RSN SN INN 500

* macro and its loads
XDUT VDDA VDDD 0 INP INN OUTP OUTN VREFP VREFN IBIAS CLK PD READY harlev_agc
CLP OUTP 0 250f
CLN OUTN 0 250f
CRDY READY 0 10f
