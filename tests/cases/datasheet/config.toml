# Datasheet test configuration: the macro's four corners and a few of its rows
name = "harlev"
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"

[[cell]]
name = "harlev_vga_stage1"
layout = "build/gds/harlev_vga_stage1.gds"
parasitics = "c"

[[cell]]
name = "harlev_vga_stage2"
layout = "build/gds/harlev_vga_stage2.gds"
parasitics = "c"

[[bench]]
name = "envelope"
deck = "benches/envelope.sp"

[[bench]]
name = "steps"
deck = "benches/steps.sp"

[[bench]]
name = "thd"
deck = "benches/thd.sp"

[[bench]]
name = "stage"
deck = "benches/stage.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "peakdet"
deck = "benches/peakdet.sp"

[[bench]]
name = "seq"
command = "python3 scripts/seq_bench.py"

[[spec]]
name = "envelope"
figure = "envelope.err_db"
min = -1.0
max = 1.0
unit = "dB"

[[spec]]
name = "settle_down"
figure = "steps.down_settle_us"
max = 2.5
unit = "us"

[[spec]]
name = "settle_up"
figure = "steps.up_settle_ns"
max = 600
unit = "ns"

[[spec]]
name = "thd_high_gain"
figure = "thd.hd_40mvpp_dbc"
max = -40
unit = "dBc"

[[spec]]
name = "thd_low_gain"
figure = "thd.hd_630mvpp_dbc"
max = -34
unit = "dBc"

[[spec]]
name = "stage_span_low"
figure = "stage.gain_min_db"
max = -4.0
unit = "dB"
about = "one VGA stage, lowest gain over the control range"

[[spec]]
name = "stage_span_high"
figure = "stage.gain_max_db"
min = 12.0
unit = "dB"

[[spec]]
name = "stage_mismatch"
figure = "stage.gain_max_db"
min = 12.0
unit = "dB"
samples = 2

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 20
unit = "nV/rtHz"
stretch = true

[[spec]]
name = "det_hold_hot"
figure = "peakdet.droop_40_mv"
min = -0.5
max = 0.5
unit = "mV"
corners = ["fast"]
at = { temp = 85 }

[[spec]]
name = "model_agreement"
figure = "model.agree_db"
min = -0.5
max = 0.5
unit = "dB"
corners = ["typ"]

[[spec]]
name = "seq_bench"
figure = "seq.failures"
max = 0
corners = ["typ"]
