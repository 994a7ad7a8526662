# POST_CTS_TCL: the port delays of constraint.sdc count from the built tree's
# mean arrival, so the SDC is read again here before the flow's timing repair
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
