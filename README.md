# HARLEV

HARLEV is a feed-forward automatic gain control macro for the 2 MHz low-IF receive chain of a wireless microcontroller, on IHP SG13G2 `sg13_lv` devices at 1.2 V. It holds a 400 mVpp differential output within 1 dB for inputs from 40 to 630 mVpp, settles after 20 dB steps, and powers down between packets.

Two ping-pong detectors store the crest and the trough of the input, each on a hold capacitor with a unity buffer inside the detector loop. A comparator with hysteresis picks the detector with the larger stored amplitude, and a transmission-gate mux passes its buffered outputs to an auxiliary VGA, a quarter-current replica of the main VGA. Each VGA stage loads its pairs with `rppd` resistors and PMOS bleed sources, whose gate a common-mode loop sets so that the stage's output sits a fixed step from the input common mode VCM0, and a footer switch turns every unit off in power-down. A two-stage error amplifier servoes the auxiliary output to VREFP - VREFN, and its control voltage VCTRL sets the main VGA as well, so the detectors' hold time never enters the signal path. A sequencer on the 4 MHz clock refreshes each capacitor every 1 us, 500 ns apart, and raises READY 2.625 to 2.875 us after a release. The technique follows Yang and Wang, *Feed-forward Output Swing Prediction AGC design with Parallel-Detect Singular-Store Peak Detector* (2012), Section 2.1 (swing prediction loop) and Section 2.2 (peak detector).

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
| VDDA, VDDD, VSS | supply | 1.2 V analog and sequencer supplies (1.08 to 1.32 V), ground |
| INP, INN | analog in | 40 to 630 mVpp differential at 2 MHz, common mode 0.80 V ±50 mV |
| OUTP, OUTN | analog out | 400 mVpp differential into 250 fF a pin |
| VREFP, VREFN | analog in | 200 mV apart about 0.80 V, the regulated output peak |
| IBIAS | analog in | 10 uA into the pin, the bias tree's input; off while PD is high |
| CLK | digital in | 4 MHz |
| PD | digital in | high for power-down; its falling edge is the release. Hold it high while the supplies come up: READY is valid only after a release |
| READY | digital out | high once the output is in regulation after a release; falls with PD |

## Results at the typical corner

Every figure below comes from one whole `.ci/run` on a clean clone of commit 34da6d4, with an empty HOME (the commits after it change only the README, `doc/` and the pending list's text), whose `signoff run signoff/harlev.toml` ran every bench at its corners and ended in SIGNOFF OPEN: every row that failed is on the pending list. `doc/datasheet.md` gives every row at every corner from the same run. The two VGA stage cells are drawn (`doc/layout_vga_stage.rst`) and every bench simulates their extracted netlists (capacitance only); every other block is its schematic, with junction areas and estimated wire loads. `agc`, `pd` and `active` run the sequencer as kit-cell transistors; `envelope`, `hold40`, `thd630`, `mismatch`, `steps`, `wake` and `wake63` run its RTL in Icarus through `d_cosim`, with kit cells driving RST0, RST1 and READY. The typical corner is tt, 1.2 V, 27 C. The worst corner is given where a row misses elsewhere, or its least margin where it is met.

| Row | Bench | Limit | Typical | Worst corner |
|---|---|---|---|---|
| regulation_typ, regulation | agc | 356.5 to 448.8 mVpp | 401.2 mVpp | met at all four (376.2 mVpp at fast) |
| envelope | envelope | ±1 dB, 40 to 630 mVpp | -0.12 to +0.38 dB | met at all four at a crest release (-0.92 dB at fast); missed at a zero-crossing release (release_phase) |
| envelope_40_hot (project) | hold40, 40 mVpp at typ and fast, 85 C, 1.08 to 1.32 V | ±1 dB | -1.33 to -1.18 dB (typ, 85 C) | missed: -2.80 dB at fast, 85 C, 1.08 V; the detectors' hold growth (listed) |
| envelope_mismatch | mismatch, 10 samples | ±2 dB | -2.84 to +0.73 dB | missed (typ only): sample 7 at 40 mVpp, a detector's stored-amplitude offset (listed) |
| settle_down | steps | at most 2.5 us | 1.0 us, in whole 500 ns periods, for a down step 275 ns after a detector reset ends only | met at all four (1.0 us) |
| settle_up | steps | at most 600 ns | 500 ns, in whole 500 ns periods | met at all four (500 ns) |
| settle_up_crest (project) | steps, each step made as a detector reset starts, read at each crest | at most 600 ns | 316.7 to 328.2 ns | met at all four (572.7 ns at slow) |
| thd_high_gain | thd | at most -40 dBc | -73.6 dBc | met (-47.0 dBc at slow) |
| thd_low_gain | thd | at most -34 dBc | -46.4 dBc | met (-40.8 dBc at slow_cold) |
| thd_low_gain_hot (project) | thd at fast, 85 C | at most -34 dBc | -36.91 dBc (fast, 85 C) | met; -34.15 dBc at ff, 1.08 V, 85 C, outside the run (`signoff sim signoff/harlev.toml thd --corner fast --at vdd=1.08 --at temp=85` on commit 9e12840; `doc/failure_vga_stage1_hot_thd.rst`) |
| envelope_thd_low_gain_hot (project) | thd630, whole macro at 630 mVpp, fast, 1.08 V, 85 C | at most -34 dBc | -30.85 dBc (fast, 1.08 V, 85 C) | missed: the VGA's own margin, VCTRL ripple from the crest captures and the detectors' load on the input (listed; `doc/failure_vga_stage1_hot_thd.rst`) |
| bandwidth | bw | at least 20 MHz | 26.0 MHz | met (23.1 MHz at slow) |
| ready_envelope | wake | ±1 dB | +0.08 to +0.23 dB | met at all four at a crest release (+0.82 dB at slow_cold); not run at a zero-crossing release, where envelope misses (release_phase) |
| ready_envelope_63 (project) | wake63, 63 mVpp, released on and between clock edges | ±1 dB | +0.20 dB | met at all four (-0.68 dB at fast) |
| ready_time | wake | at most 3.0 us | 2.63 to 2.78 us | met at all four (2.78 us) |
| pd_current | pd, fast corner and 85 C, 630 mVpp at the inputs | at most 2 uA | 0.578 uA (fast, 85 C) | met |
| active_current | active | at most 1.3 mA | 0.578 mA | met |
| stage_span_low | stage, both cells | at most -4 dB | -9.44 and -6.38 dB | met (-5.83 dB at slow_cold) |
| stage_span_high | stage, both cells | at least 12 dB | 14.09 and 13.78 dB | met (12.79 dB at slow) |
| noise (stretch) | noise, `.noise` estimate | at most 20 nV/rtHz | 27.6 nV/rtHz | 33.4 at slow_cold |
| stability | stability | at least 45 degrees | no figure: the detector loops at 1 and 4 uA do not regulate | 27.3 degrees at slow_cold, detector trough loop at 1 nA; gain loop 49.4 degrees at fast |
| model_agreement | model | ±0.5 dB | +0.00 dB | typ only |
| seq_bench, seq_reset | seq, RTL in Icarus | 0 failures, 0 unknown outputs | 0 and 0 | no corners |
| flow_setup, flow_hold | flow | at least 0 ns | 9.066 ns (slow), 0.128 ns (fast) | no corners |
| flow_drc | flow | at most 0 | 0 detailed-route violations | no corners |
| thd_400, thd_250 (project) | thd | at most -34 dBc | -54.3 and -42.8 dBc | met (-40.8 dBc at slow) |
| envelope_thd_high_gain (project) | envelope, closed loop | at most -40 dBc | -42.5 dBc | met (-40.4 dBc at slow) |
| envelope_thd_low_gain (project) | envelope, closed loop | at most -34 dBc | -45.2 dBc | met (-38.3 dBc at slow_cold) |
| erramp_pair_match (project) | erramp, 10 samples | 0.99 to 1.01 | 0.998 to 1.002 | met |
| erramp_linear (project) | erramp | at least 0.8 | 0.962 | met at all four (0.959 at slow) |
| det_capture_40 (project) | peakdet | ±0.2 dB | -0.36 to +1.05 dB | missed at all four (+1.50 dB at slow) |
| det_hold_40 (project) | peakdet | ±0.2 dB | -0.01 to +1.12 dB | missed at all four (+1.68 dB at slow) |
| det_capture_160 (project) | peakdet | ±0.5 mV | +0.02 to +2.50 mV | missed at all four (+5.29 mV at slow) |
| det_capture_630 (project) | peakdet | ±0.5 mV | +2.97 to +6.11 mV | missed at all four (-11.67 mV at slow) |
| det_hold_hot (project) | peakdet at fast, 85 C | ±0.5 mV | 7.07 mV (fast, 85 C) | missed |
| det_offset_40 (project) | detoff, 40 mismatch samples | at most 0.5 mV sigma | 2.46 mV sigma | missed (typ only): the transconductors' mirrors and fold sources (listed; `doc/offset_budget.rst`) |
| det_comp_hysteresis (project) | detsel | 1.5 to 6 mV | 3.15 mV | typ only |

The detector rows release the detector at a crest and at a zero crossing of the input; the whole-macro benches release every refresh at a crest (`release_phase` in `signoff/pending`). The drawn cells' own configurations (`signoff run signoff/vga_stage1.toml` and `vga_stage2.toml`, the same CI run) pass DRC, LVS and their top-gain rows, with 66,897 and 111,738 um2 and 3.81 and 3.85 pF of extracted wiring. Each stage is drawn as its core with the common-mode loop open and a Metal5 strap that closes it. Stage 1's auxiliary unit is trimmed to the drawn main units' gain at 2 MHz, which couplings across their degeneration raise at low gain (`doc/failure_vga_envelope_slope.rst`). The error amplifier's offset is 1.49 mV sigma over 10 mismatch samples (`signoff sim signoff/harlev.toml erramp --corner typ --samples 10`), so that figure includes mismatch; the other offset figures include none. In the `mismatch` run the comparator picks the detector with the larger stored amplitude, so mismatch pulls the 40 mVpp envelope low (`doc/offset_budget.rst`). The detectors are the first cut's chargers with a unity buffer on every hold capacitor inside the loop, the trough's a two-stage amplifier (`doc/failure_det_trough_reset.rst`); the rebuilt detector of the plan, a slow integrating path and a wider-range OTA were tried and not taken (`doc/failure_det_loop_speed.rst`, `doc/failure_det_regulation.rst`), and a review of them closes `doc/design_review.rst`. With the two-stage trough buffer, `agc` reaches its power-down operating point at `slow_cold` only through ngspice's transient fallback, as does `wake`, which the sign-off run notes (`doc/failure_pd_operating_point.rst`).

Four planted faults, two in circuits, one in stage 1's layout and one in the sequencer's RTL, each fail a row that passes without them (`doc/faults.rst`). The same CI run reports all four caught: 3 of 3 in `signoff/harlev.toml` and 1 of 1 in `signoff/vga_stage1.toml`.

The rows still missed, with their figures and reasons, are in `signoff/pending`, which `.ci/run` prints. `doc/design_review.rst` holds the review findings, the runs that cover them and the crossing runs, and `doc/` holds a note for each design failure.

The sequencer's RTL runs in Icarus against a reference model of the architecture's sequencer table and through a reset test (`doc/seq_bench.rst`), and goes through the stock OpenROAD flow to a routed layout (`doc/seq_flow.rst`), which the flow script times with its extracted parasitics at the slow and fast corners with a 5% derate; both are command benches of the whole run. The behavioural model (`doc/model.rst`) takes its parameters from the `model` bench of the same run; its figures are model figures.

![VGA stage 1, drawn](doc/vga_stage1_layout.png)

![gm/ID of sg13_lv devices at typ](doc/gmid.png)

`doc/gmid.png` is generated by `make doc/gmid.png` (`scripts/gmid_tables.py --plot`, which needs matplotlib: `pip install -e ".[plot]"`).

## Views

The project ships these views of HARLEV:

- Schematics: one hand-written SPICE subcircuit a block in `cells/`.
- The two drawn VGA stage cells: their drawing script `layout/vga_stage.py`, and the capacitance-only netlists that the sign-off run extracts from them (built, not committed), with a picture of each in `doc/`.
- The behavioural model, `harlev/model.py`, its bench and its report (`doc/model.rst`).
- The sequencer's RTL `rtl/harlev_seq.sv`, its kit-cell netlist from Yosys, and its routed layout from the OpenROAD flow (`doc/seq_flow.rst`, built, not committed).
- The datasheet, `doc/datasheet.md`, which `make datasheet` writes from a whole sign-off run and the model.

## Using it

You need ngspice, Yosys, Icarus Verilog, KLayout, Magic, Netgen, Python 3.11 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts (ORFS) under `$FLOW_HOME` with its `ihp-sg13g2` platform and OpenROAD, and `signoff`, the project's sign-off command. `signoff` is required: only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make tables` | sweeps `sg13_lv_nmos` and `sg13_lv_pmos` at the four corners into `build/tables/` (gm/ID, ID/W, gm*ro, fT, VGS) |
| `make seq` | synthesises `rtl/harlev_seq.sv` onto `sg13g2_stdcell` and writes `build/seq/harlev_seq.spice`; compiles the RTL for the co-simulated benches into `build/seq/harlev_seq_bank.vvp` |
| `make layout` | draws the two VGA stage cells and their cores with KLayout and the kit's PCells into `build/gds/` (`layout/vga_stage.py`) |
| `make seqbench` | runs the sequencer's RTL in Icarus against its reference model (`benches/seq_tb.sv`) and through the reset test (`benches/seq_reset_tb.sv`), and prints `failures` and `unknown_outputs` (`scripts/seq_bench.py`, `doc/seq_bench.rst`) |
| `make flow` | takes `rtl/harlev_seq.sv` through the stock OpenROAD flow to a routed layout in `build/flow/` and prints its worst setup and hold slack at the slow and fast corners and its detailed-route violations (`scripts/flow.py`, `flow/`) |
| `make doc/harlev_seq_layout.png` | draws the routed sequencer's picture for `doc/` |
| `make typ` | runs every bench of the whole macro at typ and prints the results |
| `make model` | runs the behavioural model (`harlev/model.py`) from the parameters that the last sign-off run's `model` bench measured at typ: amplitude sweeps, output spectra at the 40 and 630 mVpp gains, step responses and a noise budget, into `build/model/`, and its plots into `doc/model_*.png` (`PARAMS=path` takes another parameter file; `doc/model.rst`) |
| `make datasheet` | writes `doc/datasheet.md` and its five plots (`doc/datasheet_*.png`) from the last whole sign-off run in `build/signoff/harlev/` and the model's `build/model/summary.json` (`scripts/datasheet.py`, which needs matplotlib); `SIM="FOLDER ..."` makes a preview from `signoff sim` folders instead, which shows no row as met |
| `make test` | runs the pytest suite, then `signoff run` on `signoff/harlev.toml`, `signoff/vga_stage1.toml` and `signoff/vga_stage2.toml` |

On a fresh machine, `make typ` and `make test` each install the Python package and build what they need. `.ci/run` does all of it from nothing, prints the pending list and its elapsed time. Its run on a clean clone of commit 34da6d4, which the figures above come from, took 1955 s (33 minutes) on 8 cores with the machine to itself and passed, over the 30 minutes that CI aims at (`ci_time` in `signoff/pending`); a run of 91bfd14, whose layout and benches are the same and whose figures match, took 1902 s and one of 121c753 2145 s, also alone, and one of 942ede9 3651 s while other simulations shared the machine. `make model` and `make datasheet` then took under a minute each on that clone's run. `doc/model.rst` and its plots still come from the run of commit 9094a94, with earlier VGA cells and error amplifier; the datasheet's model figures come from the run of 34da6d4.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, leaf cells and the parents `harlev_vga` and `harlev_agc` |
| `benches/` | one ngspice deck a bench; `fixture.inc` holds the whole-macro fixture with the kit-cell sequencer, `fixture_rtl.inc` the one with its RTL in co-simulation (`seq_rtl.inc`, `harlev_seq_bank.sv`); the sequencer's Icarus benches and reference model (`seq_tb.sv`, `seq_reset_tb.sv`, `seq_model.sv`); `model/` the block decks that the model bench measures its parameters with |
| `harlev/` | envelope, THD and settling extractors, the benches' post scripts, and the behavioural model with its bench and report (`model.py`, `modelbench.py`, `modelreport.py`) |
| `layout/` | the drawing script of the two VGA stage cells |
| `rtl/`, `synth/` | the sequencer and its Yosys script |
| `flow/` | the sequencer's OpenROAD flow configuration, SDC, hooks and timing script |
| `scripts/` | gm/ID tables, the sequencer netlist writer, its Icarus runner and flow script, the typical-corner table |
| `signoff/` | the locked limits, the project's configurations (the macro and each drawn stage) and the pending list |
| `doc/` | the design review table, a note for each design failure, guides to the sequencer's benches and flow, and the planted faults |
| `tests/` | pytest suite; synthetic tones, excerpts of the flow's reports and deliberate test-bug patches of the sequencer in `tests/cases/`, the planted faults in `tests/faults/` (`doc/faults.rst`) |
