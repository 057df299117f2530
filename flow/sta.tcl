# HARLEV sequencer timing of the routed layout

# Run by scripts/flow.py, one corner a session so that no clock latency
# mixes corners: HARLEV_LIB, HARLEV_ODB, HARLEV_SPEF, HARLEV_SDC and
# HARLEV_CORNER name the inputs.
foreach name {HARLEV_LIB HARLEV_ODB HARLEV_SPEF HARLEV_SDC HARLEV_CORNER} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "harlev_sta: $name is not set"
    exit 1
  }
}
set corner $::env(HARLEV_CORNER)
puts "harlev_sta: corner $corner, $::env(HARLEV_LIB)"

# load
read_liberty $::env(HARLEV_LIB)
read_db $::env(HARLEV_ODB)
set ::clock_tree_built 1
read_sdc $::env(HARLEV_SDC)
read_spef $::env(HARLEV_SPEF)

# report the worst paths, then the figures
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -to [get_pins $::harlev_gating_pins] -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "harlev_sta: done"
