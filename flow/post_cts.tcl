# timing repair once the tree is built, at both corners
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
source $::env(PADDING_TCL)
repair_timing_helper
detailed_placement
check_placement -verbose
