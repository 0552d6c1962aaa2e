# Setup and hold repair on the built tree
# The flow's own repair after CTS is skipped, because SDC_FILE is no longer
# set here and the clocks would stay ideal.
set ::clock_tree_built 1
source $::env(KEMPAS_SDC)
repair_timing_helper
detailed_placement
