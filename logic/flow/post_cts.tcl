set ::clock_tree_built 1
read_sdc $::env(CAL_CTRL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
