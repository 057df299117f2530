# HARLEV datasheet

This file was made by `make datasheet` (`scripts/datasheet.py`) at commit 34da6d4, from the sign-off run in `build/signoff/harlev` of 2026-12-26 19:58 UTC (signoff 1.6c, verdict OPEN). The 46 inputs that the run's report lists equal that commit's files. Model figures come from `build/model/summary.json` (model, typ corner, parameters from `build/signoff/harlev/spec/model/typ/model_params.json`). Edit the generator, not this file.

## Design

HARLEV is a feed-forward automatic gain control macro for the 2 MHz low-IF receive chain of a wireless microcontroller, on IHP SG13G2 `sg13_lv` devices at 1.2 V. It holds a 400 mVpp differential output within 1 dB for inputs from 40 to 630 mVpp, settles after 20 dB steps, and powers down between packets.

Two ping-pong detectors store the crest and the trough of the input, each on a hold capacitor with a unity buffer inside the detector loop. A comparator with hysteresis picks the detector with the larger stored amplitude, and a transmission-gate mux passes its outputs to an auxiliary VGA, a quarter-current replica of the main VGA. A two-stage error amplifier servoes the auxiliary output to VREFP - VREFN, and its control voltage VCTRL sets the main VGA as well, so the detectors' hold time never enters the signal path. A sequencer on the 4 MHz clock refreshes each capacitor every 1 us, 500 ns apart, and raises READY 2.625 to 2.875 us after a release.

```
 INP, INN ──┬────────────────────────────────────────────► main VGA (stage 1, stage 2) ──► OUTP, OUTN
            │                                                          ▲ VCTRL, VCM0
            ├──► detector 0 ── PK0, TR0 ──┬──► mux ────────────────► aux VGA ──► error amp ──┘
            ├──► detector 1 ── PK1, TR1 ──┤     ▲ SEL    PK, TR                   ▲ VREFP, VREFN
            │        ▲ RST0, RST1, VRST   └──► comparator
            └──► CM divider ── VCM0 ──► VRST follower ── VRST   (VRST tied to VCM0 while PD)
 CLK, PD ──► sequencer ──► RST0, RST1, READY
 IBIAS ────► bias mirror tree ──► every block, off while PD is high
```

## Ports

| Pin | Type | Function |
|---|---|---|
| VDDA, VDDD | supply | 1.2 V analog and sequencer supplies |
| VSS | ground | common |
| INP, INN | analog in | 40 to 630 mVpp differential at 2 MHz, DC-coupled |
| OUTP, OUTN | analog out | 400 mVpp differential into 250 fF a pin |
| VREFP, VREFN | analog in | 200 mV apart about 0.80 V, the regulated output peak |
| IBIAS | analog in | 10 uA into the pin; off while PD is high |
| CLK | digital in | 4 MHz, VDDD levels |
| PD | digital in | high for power-down; its falling edge is the release. Hold it high while the supplies come up: READY is valid only after a release |
| READY | digital out | high once the output is in regulation after a release; falls with PD |

## Operating conditions

| Condition | Value |
|---|---|
| supply VDDA = VDDD | 1.08 to 1.32 V, 1.2 V typical |
| temperature | -40 to 85 C |
| input common mode | 0.80 V ±50 mV |
| input common mode in the run's benches | 0.80 V |
| input common mode in the crossing runs (outside the run, `doc/design_review.rst`) | 0.75 and 0.85 V |
| input source | 500 ohm a side |
| output load | 250 fF a pin |
| reference | VREFP - VREFN = 200 mV about 0.80 V, 10 kohm a pin |
| bias | IBIAS = 10 uA |
| clock | 4 MHz, 1 ns edges |

Every row is judged at the corners below. Passives are the kit's resistor, capacitor and bipolar corners.

| Corner | Process | Supply, V | Temperature, C | Passives |
|---|---|---|---|---|
| typ | tt | 1.2 | 27 | typical |
| slow | ss | 1.08 | 85 | wcs |
| slow_cold | ss | 1.08 | -40 | wcs |
| fast | ff | 1.32 | -40 | bcs |

## Results

Each cell gives the least and greatest figure at that corner, and whether all of them meet the limit. The status is the sign-off run's verdict on the row, and a pending row is on the list of open items below. "Extracted stages" means that the bench simulates both VGA stage cells as extracted from their layout (capacitance only) and every other block as its schematic. Stretch rows gate nothing.

| Row | Bench | Limit | typ | slow | slow_cold | fast | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| regulation_typ | agc | 356.5 to 448.8 mVpp | 401.2, met | not asked | not asked | not asked | met | extracted stages |
| regulation | agc | 356.5 to 448.8 mVpp | 401.2, met | 422.1, met | 394.1, met | 376.2, met | met | extracted stages |
| envelope | envelope | -1 to 1 dB | -0.12 to 0.38, met | -0.49 to 0.57, met | -0.63 to 0.57, met | -0.92 to 0.28, met | met at a crest release; missed at a zero-crossing release (release_phase) | extracted stages |
| envelope_mismatch | mismatch | -2 to 2 dB | -2.84 to 0.73 (10 samples), missed | not asked | not asked | not asked | pending | extracted stages |
| settle_down | steps | at most 2.5 us | 1, met | 1, met | 1, met | 1, met | met, counted in whole 500 ns periods, for a down step 275 ns after a detector reset ends only | extracted stages |
| settle_up | steps | at most 600 ns | 500, met | 500, met | 500, met | 500, met | met | extracted stages |
| thd_high_gain | thd | at most -40 dBc | -73.58, met | -47.03, met | -67.14, met | -66.58, met | met | extracted stages |
| thd_low_gain | thd | at most -34 dBc | -46.43, met | -47.74, met | -40.82, met | -41.91, met | met | extracted stages |
| bandwidth | bw | at least 20 MHz | 26, met | 23.1, met | 25.96, met | 30.59, met | met | extracted stages |
| ready_envelope | wake | -1 to 1 dB | 0.08 to 0.23, met | -0.51 to 0.57, met | 0.01 to 0.82, met | -0.13 to -0.00, met | met at a crest release; not run at a zero-crossing release, where envelope misses (release_phase) | extracted stages |
| ready_time | wake | at most 3 us | 2.627 to 2.777, met | 2.627 to 2.777, met | 2.627 to 2.777, met | 2.627 to 2.777, met | met | extracted stages |
| pd_current | pd | at most 2 uA | not asked | not asked | not asked | 0.5782 (temp=85), met | met | extracted stages |
| active_current | active | at most 1.3 mA | 0.5782, met | not asked | not asked | not asked | met | extracted stages |
| stage_span_low | stage | at most -4 dB | -9.44 to -6.38, met | -10.10 to -6.26, met | -8.82 to -5.83, met | -8.96 to -6.14, met | met | extracted stages |
| stage_span_high | stage | at least 12 dB | 13.78 to 14.09, met | 12.79 to 12.81, met | 15.06 to 15.13, met | 14.90 to 15.29, met | met | extracted stages |
| noise | noise | at most 20 nV/rtHz | 27.56, missed | 26.87, missed | 33.39, missed | 26.25, missed | missed (stretch) | extracted stages |
| stability | stability | at least 45 deg | not measured | not measured | not measured | not measured | pending, not measured | extracted stages |
| model_agreement | model | -0.5 to 0.5 dB | 0.00, met | not asked | not asked | not asked | met | model against extracted stages |
| seq_bench | seq | at most 0 | 0, met | not asked | not asked | not asked | met | RTL (Icarus) |
| seq_reset | seq | at most 0 | 0, met | not asked | not asked | not asked | met | RTL (Icarus) |
| flow_setup | flow | at least 0 ns | 9.066, met | not asked | not asked | not asked | met | RTL, routed (OpenROAD) |
| flow_hold | flow | at least 0 ns | 0.1283, met | not asked | not asked | not asked | met | RTL, routed (OpenROAD) |
| flow_drc | flow | at most 0 | 0, met | not asked | not asked | not asked | met | RTL, routed (OpenROAD) |
| det_capture_40 | peakdet | -0.2 to 0.2 dB | -0.36 to 1.05, missed | 0.34 to 1.50, missed | 0.18 to 1.45, missed | 0.01 to 0.42, missed | pending | schematic |
| det_hold_40 | peakdet | -0.2 to 0.2 dB | -0.01 to 1.12, missed | 0.86 to 1.68, missed | 0.16 to 1.46, missed | 0.05 to 0.43, missed | pending | schematic |
| det_capture_160 | peakdet | -0.5 to 0.5 mV | 0.01656 to 2.503, missed | -4.097 to 5.285, missed | 1.782 to 4.746, missed | 0.4664 to 5.124, missed | pending | schematic |
| det_capture_630 | peakdet | -0.5 to 0.5 mV | 2.971 to 6.11, missed | -11.67 to -7.249, missed | 10.31 to 11.11, missed | 2.318 to 5.453, missed | pending | schematic |
| det_hold_hot | peakdet | -0.5 to 0.5 mV | not asked | not asked | not asked | 7.068 (temp=85), missed | pending | schematic |
| det_offset_40 | detoff | at most 0.5 mV | 2.457 (sigma of 40 samples), missed | not asked | not asked | not asked | pending | schematic |
| det_comp_hysteresis | detsel | 1.5 to 6 mV | 3.148, met | not asked | not asked | not asked | met | schematic |
| envelope_thd_high_gain | envelope | at most -40 dBc | -42.53, met | -40.36, met | -55.76, met | -52.18, met | met | extracted stages |
| envelope_thd_low_gain | envelope | at most -34 dBc | -45.25, met | -39.60, met | -38.25, met | -41.18, met | met | extracted stages |
| envelope_40_hot | hold40 | -1 to 1 dB | -1.33 to -1.18 (temp=85 vdd=1.08, temp=85 vdd=1.2, temp=85 vdd=1.32), missed | not asked | not asked | -2.80 to -2.56 (temp=85 vdd=1.08, temp=85 vdd=1.2, temp=85 vdd=1.32), missed | pending | extracted stages |
| ready_envelope_63 | wake63 | -1 to 1 dB | 0.20 to 0.20, met | 0.12 to 0.14, met | -0.33 to -0.30, met | -0.68 to -0.66, met | met | extracted stages |
| settle_up_crest | steps | at most 600 ns | 316.7 to 328.2, met | 351.3 to 572.7, met | 427.7 to 477.5, met | 339.4 to 390.9, met | met | extracted stages |
| erramp_pair_match | erramp | 0.99 to 1.01 | 0.998 to 1.002 (10 samples), met | not asked | not asked | not asked | met | schematic |
| erramp_linear | erramp | at least 0.8 ratio | 0.9622, met | 0.9594, met | 0.977, met | 0.9658, met | met | schematic |
| thd_400 | thd | at most -34 dBc | -54.34, met | -42.16, met | -55.43, met | -52.77, met | met | extracted stages |
| thd_250 | thd | at most -34 dBc | -42.76, met | -40.77, met | -54.04, met | -45.17, met | met | extracted stages |
| thd_low_gain_hot | thd | at most -34 dBc | not asked | not asked | not asked | -36.91 (temp=85), met | met | extracted stages |
| envelope_thd_low_gain_hot | thd630 | at most -34 dBc | not asked | not asked | not asked | -30.85 (temp=85 vdd=1.08), missed | pending | extracted stages |

| Row | Figure | What it is |
|---|---|---|
| regulation_typ | agc.out_mvpp | differential output envelope in regulation, 400 mVpp within 1 dB |
| regulation | agc.out_mvpp | differential output envelope in regulation, 400 mVpp within 1 dB, every corner |
| envelope | envelope.err_db | output envelope against 400 mVpp, inputs 40 to 630 mVpp; VGA stages extracted once drawn |
| envelope_mismatch | mismatch.err_db | output envelope against 400 mVpp under mismatch, untrimmed, inputs 40 and 630 mVpp |
| settle_down | steps.down_settle_us | envelope within 1 dB of 400 mVpp after a -20 dB input step |
| settle_up | steps.up_settle_ns | envelope within 1 dB of 400 mVpp after a +20 dB input step |
| thd_high_gain | thd.hd_40mvpp_dbc | main VGA THD at 400 mVpp output, 2 MHz, at the gain that regulates a 40 mVpp input |
| thd_low_gain | thd.hd_630mvpp_dbc | main VGA THD at 400 mVpp output, 2 MHz, at the gain that regulates a 630 mVpp input |
| bandwidth | bw.bw_mhz | main VGA -3 dB bandwidth into 250 fF at the gain that regulates a 40 mVpp input; extracted |
| ready_envelope | wake.err_db | output envelope against 400 mVpp from the rise of READY on, after power-down release |
| ready_time | wake.ready_us | READY rises no later than 3 us after power-down release |
| pd_current | pd.idda_ua | analog supply current in power-down, from a transient |
| active_current | active.idd_ma | whole-IP supply current while regulating |
| stage_span_low | stage.gain_min_db | one VGA stage, lowest gain over the control range |
| stage_span_high | stage.gain_max_db | one VGA stage, highest gain over the control range |
| noise | noise.vn_nv | input-referred noise at 2 MHz at the gain that regulates 40 mVpp; a .noise estimate |
| stability | stability.pm_deg | phase margin of each feedback loop: the gain-adjustment loop at its lowest and highest loop gain, each peak detector's follower loop |
| model_agreement | model.agree_db | model's regulated amplitude minus the transistors', same corner |
| seq_bench | seq.failures | self-checking bench of the sequencer against its reference model |
| seq_reset | seq.unknown_outputs | outputs that are X or Z after reset, in Icarus |
| flow_setup | flow.setup_slack_ns | worst setup slack of the routed sequencer, slow and fast corners |
| flow_hold | flow.hold_slack_ns | worst hold slack of the routed sequencer, slow and fast corners |
| flow_drc | flow.route_violations | detailed-route violations of the sequencer |
| det_capture_40 | peakdet.cap_err_40_db | stored amplitude one period after release against the input peak, 40 mVpp, release at a crest and at a zero crossing |
| det_hold_40 | peakdet.hold_err_40_db | stored amplitude at the end of the hold against the input peak, 40 mVpp, release at a crest and at a zero crossing |
| det_capture_160 | peakdet.cap_err_160_mv | stored amplitude one period after release against the input peak, 160 mVpp, both release phases |
| det_capture_630 | peakdet.cap_err_630_mv | stored amplitude one period after release against the input peak, 630 mVpp, both release phases |
| det_hold_hot | peakdet.droop_40_mv | change of the stored amplitude over the whole 875 ns hold, 40 mVpp stepped 10% down after capture, fast and 85 C |
| det_offset_40 | detoff.err_mv | sigma of a detector's stored amplitude against the pin amplitude at 40 mVpp, one period after a release at a crest, 40 mismatch samples |
| det_comp_hysteresis | detsel.comp_hyst_mv | comparator hysteresis in stored-amplitude difference |
| envelope_thd_high_gain | envelope.thd_40mvpp_dbc | whole-macro output THD over the last 1 us at 40 mVpp in, closed loop |
| envelope_thd_low_gain | envelope.thd_630mvpp_dbc | whole-macro output THD over the last 1 us at 630 mVpp in, closed loop |
| envelope_40_hot | hold40.err_db | output envelope against 400 mVpp at 40 mVpp in, each period of the last 1 us, typ and fast at 85 C, 1.08 to 1.32 V |
| ready_envelope_63 | wake63.err_db | output envelope against 400 mVpp from the rise of READY on, 63 mVpp in, after power-down release on and between clock edges |
| settle_up_crest | steps.up_crest_settle_ns | output envelope within 1 dB of 400 mVpp after a +20 dB step made as a detector reset starts, read at each crest and interpolated between crests |
| erramp_pair_match | erramp.erramp_gm_ratio | auxiliary-pair Gm over reference-pair Gm at regulation, 10 mismatch samples |
| erramp_linear | erramp.erramp_gm_rel_250 | auxiliary-pair Gm with 250 mV on each pair against its Gm at 0 mV |
| thd_400 | thd.hd_400mvpp_dbc | main VGA THD at 400 mVpp output, 2 MHz, at the gain that regulates a 400 mVpp input |
| thd_250 | thd.hd_250mvpp_dbc | main VGA THD at 400 mVpp output, 2 MHz, at the gain that regulates a 250 mVpp input |
| thd_low_gain_hot | thd.hd_630mvpp_dbc | main VGA THD at 400 mVpp output, 2 MHz, at the gain that regulates a 630 mVpp input, fast and 85 C |
| envelope_thd_low_gain_hot | thd630.thd_dbc | whole-macro output THD over the last 1 us at 630 mVpp in, closed loop, fast at 1.08 V and 85 C |

## Model figures

These come from the model at the typ corner, not from transistors.

| Figure | Model |
|---|---|
| envelope error, 40 to 630 mVpp (25 levels) | -0.05 to 0.21 dB |
| THD at the 40 mVpp gain | -70.26 dBc |
| THD at the 630 mVpp gain | -44.46 dBc |
| settling after -20 dB | 1 us |
| settling after +20 dB | 500 ns |
| input-referred noise, source | 4.071 nV/rtHz |
| input-referred noise, stage1 | 26.88 nV/rtHz |
| input-referred noise, stage2 | 4.391 nV/rtHz |
| input-referred noise, bias | 0.04237 nV/rtHz |
| input-referred noise, total | 27.53 nV/rtHz |

## Plots

![Envelope error against input level](datasheet_envelope.png)

Envelope error against input level at typ, slow, slow_cold, fast, each level's worst period over its last 1 us (extracted stages), with the model's sweep. Made by `make datasheet`, run of 2026-12-26 19:58 UTC, commit 34da6d4.

![Step responses](datasheet_steps.png)

Output after -20 and +20 dB steps at typ, slow, slow_cold, fast, from the steps bench's waveforms (extracted stages). Made by `make datasheet`, run of 2026-12-26 19:58 UTC, commit 34da6d4.

![Stage gain law](datasheet_gain_law.png)

Gain of each VGA stage over VCTRL at typ, slow, slow_cold, fast, from the stage bench (extracted stages). Made by `make datasheet`, run of 2026-12-26 19:58 UTC, commit 34da6d4.

![Distortion against input level](datasheet_thd.png)

Main VGA THD at 400 mVpp out at the gain that regulates each input level, at typ, slow, slow_cold, fast (extracted stages), the envelope bench's closed-loop THD, and the model's spectra. Made by `make datasheet`, run of 2026-12-26 19:58 UTC, commit 34da6d4.

![VGA stage cells](datasheet_layout.png)

The two VGA stage cells as drawn (layout), which every bench simulates extracted, from `doc/vga_stage1_layout.png` and `doc/vga_stage2_layout.png`. Made by `make datasheet`, run of 2026-12-26 19:58 UTC, commit 34da6d4.

## Open items

These are the rows of `signoff/pending` when the datasheet was made.

| Item | Reason |
|---|---|
| harlev:spec:stability | the bench fails where a detector loop does not regulate: the crest and trough loops at 1 uA and 4 uA do not hold PK and TR within the bench's bound of IN at any corner, nor the crest loop at 1 nA at slow (the current-output loop's static error; a slow integrating path regulated within 0.1 mV but broke agc's power-down operating point and the 40 mVpp THD, doc/failure_det_regulation.rst, and the review in doc/design_review.rst finds that the rows need slew and a flat response at 2 MHz rather than static regulation at 4 uA). Of the loops that regulate, these keep less than 45 degrees: at slow_cold the crest loop at 10 and 100 nA (36.9, 41.9) and the trough loop at 1, 10 and 100 nA and 1 uA (27.3, 35.7, 34.9, 43.2); at fast the crest loop at 100 nA (44.5) and the trough loop at 10 nA (36.9); at typ the trough loop at 100 nA (44.1). The gain loop keeps 49.4 degrees (630 mVpp, fast) to 82.9 (signoff sim stability and a copy of its gain-loop section at the four corners, commit ee62e16), VRST 62.8 to 85.1, the common-mode loops on the extracted cores 65.4 to 84.1 (CI runs of commits 59ff1a2 and 28f5fa3, extracted stages; doc/failure_det_trough_reset.rst) |
| harlev:spec:envelope_mismatch | -2.84 dB at 40 mVpp in sample 7 of 10 (limit ±2 dB; 40 values from -2.84 to +0.73 dB, CI run of commit 91bfd14): a detector's stored-amplitude offset sets the gain at 40 mVpp, and the offset budget finds about 1.8 mV sigma in that path against 0.8 mV (offset_budget). The ptap strips of 91bfd14 reorder the extracted stages' devices, and the samples' draws changed with them: the CI run of 121c753 read -2.29 to +0.75 dB, worst in sample 4, and the runs before commit fe83844 -1.86 to +0.78 dB (doc/offset_budget.rst, doc/failure_vga_stage1_hot_thd.rst, doc/failure_settle_up_phase.rst) |
| harlev:spec:det_offset_40 | 2.46 mV sigma over 40 mismatch samples at typ (limit 0.5 mV, the detector's share of the 0.8 mV budget of doc/offset_budget.rst; detector 1 of the same runs 2.14 mV, values -3.45 to +6.74 mV; signoff sim signoff/harlev.toml detoff --corner typ, schematic detector): the detector alone is three times the whole path's budget and larger than the auxiliary unit's 1.8 mV. A device-by-device sweep gives 2.64 mV at capture: the transconductors' mirrors (1.97 mV) and fold sources (1.38 mV) carry 83% of the variance, as their gm is 0.54 and 0.68 of the pair's in hold, and larger devices alone reach about 1.15 mV at most (doc/offset_budget.rst). A 5 uA tail in every transconductor reads 1.91 mV but costs crest and trough margins; in the trough ones alone 2.12 mV, but det_capture_630 at slow grows to -15.29 mV; neither is taken (doc/failure_det_offset.rst) |
| harlev:spec:envelope_40_hot | -2.80 dB at fast, 85 C and 1.08 V (-2.66 and -2.58 dB at 1.2 and 1.32 V) and -1.33 to -1.18 dB at typ and 85 C, 40 mVpp (limit ±1 dB; signoff sim hold40, extracted stages, on the circuit of commit 518f9da): each detector's stored amplitude grows through its hold, as the chargers pass nanoamperes in hold at 85 C (det_hold_hot), and the comparator passes the detector that has held longer. Hard-off cuts of the crest (a release tripped by the output cascode's current) and of the trough (a regulated-cascode output mirror) met the row at fast (+0.10 to +0.15 dB) but read +1.30 dB at typ and 85 C, +1.40 dB at typ and 27 C and +1.90 dB at slow, as each crest and trough then waits for its gate to leave the rail; each alone grew listed capture figures. The best crest and trough cuts found since meet it (-0.18 to +0.77 dB) but read +0.89 to +1.11 dB at slow and +0.94 to +1.07 dB at slow_cold on hold40, and the crest cut's park turns off by a leakage balance; neither is taken (doc/failure_det_hold_hot.rst) |
| harlev:spec:envelope_thd_low_gain_hot | -30.86 dBc at fast, 1.08 V and 85 C, 630 mVpp, closed loop (limit -34 dBc; signoff sim thd630 --corner fast --at vdd=1.08 --at temp=85, extracted stages, on the circuit of commit 518f9da): the main VGA alone reads -34.15 dBc there (thd_low_gain_hot at 1.08 V), and the macro adds two parts. With both detectors fed from an ideal copy of the source the same deck reads -31.54 dBc, so their nonlinear load on INP and INN behind the 500 ohm source costs about 0.7 dB. With VCTRL held at its closed-loop mean (0.336 V) it reads -32.29 dBc, and -32.76 dBc at 0.330 V, where the output is 400 mVpp: VCTRL ripples 14.5 mV peak to peak, 5.3 mV at 2 MHz and 2.8 mV at 4 MHz, because each detector's crest capture at 630 mVpp takes about four crests at 1.08 V (the transconductor's output bottoms near 0.41 V and the charger gate reaches only 0.5 to 0.8 V), so the mux passes a stored amplitude that climbs from 285 to 310 mV between resets (det_capture_630). Scratch decks of thd630, not kept. A local gate for the crest transconductors' cascodes completes the capture in two crests and reads -33.50 dBc, but grows det_capture_40 (2.18 dB), det_hold_40 (2.19 dB) and det_hold_hot (7.71 mV) and loses the crest loop's crossover at 4 uA at slow, so it is not taken (doc/failure_vga_stage1_hot_thd.rst) |
| harlev:spec:det_hold_hot | 7.07 mV over the whole 875 ns hold at fast and 85 C (limit 0.5 mV), 40 mVpp stepped down 10% after the capture: the chargers pass 8 to 9 nA in hold, as neither loop turns off (3.56 mV at typ and 85 C; signoff sim peakdet at each corner, schematic, commit 7e49696; doc/failure_det_hold_hot.rst) |
| harlev:spec:det_capture_40 | released at a crest and at a zero crossing: typ -0.36 and +1.05 dB, slow +0.34 and +1.50, slow_cold +1.45 and +0.18, fast +0.01 and +0.42 dB (limit 0.2 dB): the loop's peaking and slew after the release (signoff sim signoff/harlev.toml peakdet at each corner, schematic detector, commit 7e49696; doc/failure_det_trough_reset.rst) |
| harlev:spec:det_hold_40 | released at a crest and at a zero crossing: typ -0.01 and +1.12 dB, slow +0.86 and +1.68, slow_cold +1.46 and +0.16, fast +0.05 and +0.43 dB (limit 0.2 dB), the capture error of det_capture_40 and the growth in hold (signoff sim signoff/harlev.toml peakdet at each corner, schematic detector, commit 7e49696) |
| harlev:spec:det_capture_160 | released at a crest and at a zero crossing: typ +0.02 and +2.50 mV, slow -4.10 and +5.29, slow_cold +1.78 and +4.75, fast +0.47 and +5.12 mV (limit 0.5 mV): the loop's peaking and slew (signoff sim signoff/harlev.toml peakdet at each corner, schematic detector, commit 7e49696; doc/design_review.rst, review of the detector's slow integrating path) |
| harlev:spec:det_capture_630 | released at a crest and at a zero crossing: typ +2.97 and +6.11 mV, slow -11.67 and -7.25, slow_cold +10.31 and +11.11, fast +2.32 and +5.45 mV (limit 0.5 mV): peaking at 0.1 to 1 uA, the crest pair's headroom and the trough's range at slow (signoff sim signoff/harlev.toml peakdet at each corner, schematic detector, commit 7e49696; doc/design_review.rst, review of the detector's slow integrating path) |
| detector_rebuild | design-review findings 9, 12, 19 and 22: the rebuilt detector (voltage-output OTAs, buffers inside the loop) captures 3.8 to 137 mV short in one period and read 607 mVpp in agc, so it is not in the macro; its charger needs a bounded gm, which goes to review (doc/failure_det_loop_speed.rst) |
| offset_budget | stored-amplitude sigma at 40 mVpp: auxiliary unit about 1.8 mV and rebuilt detector 1.74 mV, against 0.8 mV for the whole path; not recomputed for stage 1's W/L 10 pair, whose lower gm raises the auxiliary unit's load terms about 1.25 times (doc/offset_budget.rst, doc/failure_vga_stage1_hot_thd.rst) |
| vga_noise | input-referred noise 27.56 nV/rtHz at typ and 33.39 at slow_cold, .noise estimate on the extracted stages (CI run of commit 28f5fa3) (stretch row 20, target 15): the bleeds and the smaller stage-1 pair. It was 27.42 and 33.23 before fe83844: the stiff stage-2 string sources set the growth (noise --corner typ with only stage 2 changed 27.56, with only stage 1 changed 27.42); how they move the noise was not measured (doc/failure_vga_noise.rst, doc/failure_vga_stage1_hot_thd.rst) |
| vga_current | stage 1 90 uA and stage 2 110 uA in the main units against the 80 and 90 uA budgets: at the budgets the loads must rise 12 and 22% for the bleed range at fast, 1.32 V, and the slow_cold bandwidth falls from 23.3 to 21.8 and 21.5 MHz, stage by stage (doc/failure_vga_bandwidth.rst) |
| vga_slow_085 | slow corner at 0.85 V input common mode (thd and stage crossing runs, extracted stages): -39.37 dBc at the 40 mVpp gain (limit -40) and stage 1 tops at 11.78 dB (limit 12); the 630 mVpp gain reads -45.94 dBc: stage 1 loses 1.1 dB at the higher common mode and the stage-2 bleeds sit at the top of the swing (signoff sim thd and stage --corner slow --at vcm=0.85, commit fe83844; doc/failure_vga_low_gain_thd.rst, doc/failure_vga_stage1_hot_thd.rst) |
| erramp_fold_margin | at slow, with the auxiliary differential forced to -0.3 V or +0.5 V (0.5 and 0.3 V from the reference), the pairs on the starved fold node keep only 0.07 and 0.06 V although both fold nodes now have a booster; 0.11 V or more at the other corners, and 0.13 V or more at every corner with 0 V (doc/failure_erramp_fold_margin.rst) |
| vga_ff_wcs | fast process with wcs passives, 1.2 V, 27 C (stage crossing run, extracted): stage 2's lowest gain is -1.61 dB (limit -4) (doc/design_review.rst, crossings) |
| det_crossings | peakdet at the crossings (schematic detector, commit 7e49696): capture at 40 mVpp +1.2 mV at slow with 0.85 V, +8.1 mV at slow_cold with 0.75 V (TR 1.9 mV under VRST after the reset) and +7.6 mV at fast, 85 C, 1.08 V; hold growth up to 18.8 mV at 630 mVpp (doc/design_review.rst, crossings) |
| release_phase | the macro benches release every refresh at a crest of the input, because benches/sources.inc locks the 2 MHz tone to the 4 MHz clock; with the tone shifted 90 degrees, so that each refresh ends at a zero crossing, envelope reads -1.19 dB at typ and -1.52 dB at slow at 40 mVpp against +0.23 and -0.49 dB (limit 1 dB; signoff sim envelope --corner typ and slow on commit 9e12840 with that one change, extracted stages; -1.1858 and -1.5214 dB, where the error amplifier of f1503a9 gives -1.1830 and -1.5153 side by side, so the faster gain loop adds 0.003 and 0.006 dB): the detector loop's peaking stores 2.5 mV too much after a zero-crossing release (det_capture_40); peakdet releases at both phases, the macro benches do not yet |
| ci_time | .ci/run took 1955 s on a clean clone of commit 34da6d4, 1902 s on one of 91bfd14 and 2145 s on one of 121c753 with the machine to itself, 3100 s on one of b74fef9 and 3651 s on one of 942ede9 while other design simulations shared the machine, 3076 s on one of 518f9da and 3068 s on one of 9e12840 (1952 s on one of d44fd36, 1918 s on one of 28f5fa3), on 8 cores, against the 30 minutes that CI aims at: the spec benches took 1789 s in the run of 34da6d4 (1755 s in that of 91bfd14, 1973 s in that of 121c753, 2931 s in the run of b74fef9, 3462 s in that of 942ede9), with wake (18 to 30 minutes a corner) and stability (9 to 19) the longest runs. agc at typ took 551 s with the error amplifier of f1503a9 and 541 s with that of 9e12840, run side by side, so the new cell does not slow the benches |
