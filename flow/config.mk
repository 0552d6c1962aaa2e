# kempas_seq alone in the stock flow, run by flow/seqflow.py

export DESIGN_NAME     = kempas_seq
export DESIGN_NICKNAME = kempas_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(KEMPAS_ROOT)/rtl/kempas_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KEMPAS_ROOT)/flow/kempas_seq.sdc
export KEMPAS_SDC         = $(KEMPAS_ROOT)/flow/kempas_seq.sdc

export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.65

export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
# Small clock buffers only. Every leaf drives at most eight pins, and the
# default buf_16 leaves and buf_8 delay buffers took most of the tree's power.
export CTS_BUF_LIST           = sg13g2_buf_2 sg13g2_buf_4
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KEMPAS_ROOT)/flow/post_cts.tcl

export MAKE_TRACKS   = $(KEMPAS_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KEMPAS_ROOT)/flow/fastroute.tcl
# No decap cells among the fillers, which are placed after detailed routing
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
