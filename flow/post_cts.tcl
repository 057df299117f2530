# HARLEV sequencer post-tree repair

# Read the SDC again with the tree built, so that the clock is propagated,
# then repair setup and hold and legalise (SKIP_CTS_REPAIR_TIMING = 1).
set ::clock_tree_built 1
read_sdc $::env(HARLEV_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
