# Timing repair on the built clock tree

# Read the constraints again, because the SDC that the flow carries between steps can lose the derates
set ::clock_tree_built 1
read_sdc $::env(SAR_CTRL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
