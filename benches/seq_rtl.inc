* HARLEV sequencer RTL in co-simulation

* Icarus runs benches/harlev_seq_bank.sv (four sequencers), built by `make seq`
* into build/seq/harlev_seq_bank.vvp. Kit cells at transistor level drive
* RST0, RST1 and READY of each channel. A deck using it must copy ivlng.vpi into
* its run folder before the transient: `shell cp $ROOT/build/seq/ivlng.vpi .`
.subckt harlev_seq_bank CLK PD0 PD1 PD2 PD3
+ RST00 RST10 READY0 RST01 RST11 READY1 RST02 RST12 READY2 RST03 RST13 READY3 VDD VSS

* Give the input bridge one threshold: an unknown band between two would reach
* Icarus as an extra edge. Take 10 ps in place of the bridges' default 1 ns
* delay, so that RST0 and RST1 follow the clock about as soon as the kit-cell
* netlist's do. With the default they came 2 ns later, and agc_rtl read 1.1 mV
* below agc; with 10 ps it reads 0.6 mV below.
AIN [CLK PD3 PD2 PD1 PD0] [DCLK DPD3 DPD2 DPD1 DPD0] seq_adc
.model seq_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* the RTL; vectors map MSB first
ASEQ [DCLK DPD3 DPD2 DPD1 DPD0]
+ [DR03 DR02 DR01 DR00 DR13 DR12 DR11 DR10 DY3 DY2 DY1 DY0] null seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/harlev_seq_bank.vvp"]

AOUT [DR00 DR10 DY0 DR01 DR11 DY1 DR02 DR12 DY2 DR03 DR13 DY3]
+ [AR00 AR10 AY0 AR01 AR11 AY1 AR02 AR12 AY2 AR03 AR13 AY3] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} t_rise=0.1n t_fall=0.1n

* channel drivers
XC0 PD0 AR00 AR10 AY0 RST00 RST10 READY0 VDD VSS harlev_seq_drive
XC1 PD1 AR01 AR11 AY1 RST01 RST11 READY1 VDD VSS harlev_seq_drive
XC2 PD2 AR02 AR12 AY2 RST02 RST12 READY2 VDD VSS harlev_seq_drive
XC3 PD3 AR03 AR13 AY3 RST03 RST13 READY3 VDD VSS harlev_seq_drive
.ends harlev_seq_bank

* Drive each reset as the kit-cell netlist does, from an o21ai_1 whose A1 and
* A2 stack pulls it up, and OR it with PD there. A d_cosim output is 0 at the
* operating point, so without PD both resets would be low in power-down.
.subckt harlev_seq_drive PD R0 R1 Y RST0 RST1 READY VDD VSS
XP PDB PD VDD VSS sg13g2_inv_1
XI0 NR0 R0 VDD VSS sg13g2_inv_1
XR0 RST0 NR0 VSS PDB VDD VSS sg13g2_o21ai_1
XI1 NR1 R1 VDD VSS sg13g2_inv_1
XR1 RST1 NR1 VSS PDB VDD VSS sg13g2_o21ai_1
XY READY Y VDD VSS sg13g2_buf_1
.ends harlev_seq_drive
