# HARLEV sequencer flow configuration

# Read by the stock flow ($FLOW_HOME) through scripts/flow.py, which sets
# HARLEV_ROOT and WORK_HOME (build/flow/ by default).

export DESIGN_NAME = harlev_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(HARLEV_ROOT)/rtl/harlev_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HARLEV_ROOT)/flow/harlev_seq.sdc
# keep the SDC's path for the post-tree hook: SDC_FILE is unset by then
export HARLEV_SDC         = $(SDC_FILE)

# kit Liberty, the views that synth/harlev_seq.ys and the benches use
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# floorplan: 100 um core, the least that holds the TopMetal power ring
export DIE_AREA      = 0 0 135 135
export CORE_AREA     = 17.5 17.5 117.5 117.5
export PLACE_DENSITY = 0.65
export MAKE_TRACKS   = $(HARLEV_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HARLEV_ROOT)/flow/fastroute.tcl

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair after the tree in the hook, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HARLEV_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# fill without decaps, which break detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# fixed seed, two cores
export OR_SEED   = 1
export NUM_CORES = 2
