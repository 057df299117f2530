* HARLEV bench sources

* supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}

* clock, 4 MHz through 50 ohm with 1 ns edges; rising edges at multiples of 250 ns
VCK CKS 0 PULSE(0 {vddd} 0 1n 1n 124n 250n)
RCK CKS CLK 50

* reference, 200 mV about 0.8 V
VRP RFP 0 0.9
VRN RFN 0 0.7

* One macro's own drive: power-down released at trel, the bias current off
* while PD is high, the reference through 10 kohm a pin, and the 2 MHz tone
* through 500 ohm a side, whose amplitude in mVpp differential is v(AMP).
.subckt harlev_drive VDDD VDDA RFP RFN AMP PD IBIAS VREFP VREFN INP INN params: trel=0.5u vcm=0.8
VPD PDS 0 PWL(0 {vddd} {trel} {vddd} {trel+1n} 0)
RPD PDS PD 50
IBIAS VDDA IBIAS PWL(0 0 {trel} 0 {trel+1n} 10u)
RRP RFP VREFP 10k
RRN RFN VREFN 10k
BSP SP 0 V = {vcm} + v(amp)*0.25e-3*sin(2*pi*2e6*time)
BSN SN 0 V = {vcm} - v(amp)*0.25e-3*sin(2*pi*2e6*time)
RSP SP INP 500
RSN SN INN 500
.ends harlev_drive
