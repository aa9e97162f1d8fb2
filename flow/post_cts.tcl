# ==============================================================================
# post_cts.tcl -- timing repair after the clock tree step
# ==============================================================================
# The flow's own repair after the tree is skipped, and SDC_FILE is no longer
# set here, so the constraints are read again from DECODER_SDC.
set ::clock_tree_built 1
source $::env(DECODER_SDC)
repair_timing_helper
detailed_placement
