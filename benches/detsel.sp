HARLEV detector pair, comparator and mux: selection, reset override, hysteresis, mux error

.param vcm=0.8

* supplies and bias
VDD vdda 0 {vdd}
* power-down until 0.5 us, both detectors in reset through it
VPD pds 0 pulse({vdd} 0 0.5u 1n 1n 10u 20u)
RPD pds pd 50
* Start the bias current at release, as the macro fixture does: with 10 uA into
* the clamped diode the operating point failed and fell back to a transient one.
IB vdda nb pwl(0 0 0.5u 0 0.501u 10u)
XBIAS vdda 0 pd nb nc pb pc harlev_bias

* 2 MHz input, 200 mVpp falling to 100 mVpp at 2.5 us, 500 ohm per side
VSP1 srcp sp2 sin({vcm} 50m 2meg 0 0 0)
VSP2 sp2 0 sin(0 -25m 2meg 2.5u 0 0)
VSN1 srcn sn2 sin({vcm} 50m 2meg 0 0 180)
VSN2 sn2 0 sin(0 -25m 2meg 2.5u 0 180)
RSP srcp inp 500
RSN srcn inn 500

* sequencer resets: both held through power-down and 250 ns after release,
* then 125 ns every 1 us, the two 500 ns apart
VR0 r0s r0w pulse(0 {vdd} 1u 1n 1n 124n 1u)
VR1 r1s r1w pulse(0 {vdd} 1.5u 1n 1n 124n 1u)
VW0 r0w 0 pulse({vdd} 0 0.75u 1n 1n 10u 20u)
VW1 r1w 0 pulse({vdd} 0 0.75u 1n 1n 10u 20u)
RR0 r0s rst0 50
RR1 r1s rst1 50

XCM vdda 0 inp inn pd vcm0 vrst nb nc pb pc harlev_cmref
XD0 vdda 0 inp inn rst0 vrst pk0 tr0 nb nc pb pc harlev_peakdet
XD1 vdda 0 inp inn rst1 vrst pk1 tr1 nb nc pb pc harlev_peakdet
XCMP vdda 0 pk0 tr0 pk1 tr1 sel nb nc pb pc harlev_comp
XMUX vdda 0 pk0 tr0 pk1 tr1 sel rst0 rst1 pk tr nb nc pb pc harlev_mux

* auxiliary VGA inputs
CLP pk 0 0.5p
CLT tr 0 0.5p

* hysteresis: a second comparator on a slow amplitude ramp of +-10 mV
* detector 0 holds 100 mV; detector 1 sweeps 90 to 110 mV and back
VHP0 hpk0 0 0.85
VHT0 htr0 0 0.75
VHP1 hpk1 0 pwl(0 0.845 1u 0.845 5u 0.855 9u 0.845)
VHT1 htr1 0 pwl(0 0.755 1u 0.755 5u 0.745 9u 0.755)
XHYS vdda 0 hpk0 htr0 hpk1 htr1 hsel nb nc pb pc harlev_comp

.save v(pk0) v(tr0) v(pk1) v(tr1) v(pk) v(tr) v(sel) v(xmux.s) v(hsel) v(hpk1) v(htr1)

.control
set num_threads=1
tran 1n 9u 0 2n
echo "progress: transient done"
meas tran vsup find v(pk0) at=1u
let vsup = 1.2
let vhalf = vsup / 2

* selection: detector 0 holds 200 mVpp, detector 1 has captured 100 mVpp
meas tran selq find v(sel) at=2.95u
meas tran sq find v(xmux.s) at=2.95u
* reset override: detector 1 while RST0, detector 0 while RST1
meas tran sr0 find v(xmux.s) at=3.06u
meas tran sr1 find v(xmux.s) at=3.56u
let sel_larger = sq / vsup
let sel_comp = selq / vsup
let sel_rst0 = sr0 / vsup
let sel_rst1 = sr1 / vsup
echo "sel_larger_is_det1 = $&sel_larger"
echo "sel_comp_is_det1 = $&sel_comp"
echo "sel_during_rst0_is_det1 = $&sel_rst0"
echo "sel_during_rst1_is_det1 = $&sel_rst1"

* mux output against the detector that S selects, in a hold of each detector
meas tran sa find v(xmux.s) at=2.95u
meas tran sb find v(xmux.s) at=3.45u
meas tran pa find v(pk) at=2.95u
meas tran ta find v(tr) at=2.95u
meas tran p0a find v(pk0) at=2.95u
meas tran t0a find v(tr0) at=2.95u
meas tran p1a find v(pk1) at=2.95u
meas tran t1a find v(tr1) at=2.95u
meas tran pc find v(pk) at=3.45u
meas tran tc find v(tr) at=3.45u
meas tran p0c find v(pk0) at=3.45u
meas tran t0c find v(tr0) at=3.45u
meas tran p1c find v(pk1) at=3.45u
meas tran t1c find v(tr1) at=3.45u
let ka = sa / vsup
let kc = sb / vsup
let off_pka = (pa - (ka * p1a + (1 - ka) * p0a)) * 1e3
let off_tra = (ta - (ka * t1a + (1 - ka) * t0a)) * 1e3
let off_pkc = (pc - (kc * p1c + (1 - kc) * p0c)) * 1e3
let off_trc = (tc - (kc * t1c + (1 - kc) * t0c)) * 1e3
echo "mux_off_pk_mv = $&off_pka"
echo "mux_off_tr_mv = $&off_tra"
echo "mux_off_pk_mv = $&off_pkc"
echo "mux_off_tr_mv = $&off_trc"

* hysteresis from the ramp: trip points in stored-amplitude difference
let dhys = (v(hpk1) - v(htr1)) - 0.1
meas tran tup when v(hsel)=vhalf rise=1 from=1u
meas tran tdn when v(hsel)=vhalf fall=1 from=5u
meas tran dup find dhys at=tup
meas tran ddn find dhys at=tdn
let hyst = (dup - ddn) * 1e3
let coff = (dup + ddn) * 0.5e3
echo "comp_hyst_mv = $&hyst"
echo "comp_offset_mv = $&coff"
wrdata detsel.txt v(pk0) v(tr0) v(pk1) v(tr1) v(pk) v(tr) v(sel) v(xmux.s)
.endc
.end
