# ==============================================================================
# cts_after.tcl  Phase clocks and repair once the tree is built
# ==============================================================================

unset_disable_timing -from A -to Y [get_cells {read_gate write_gate}]
unset_disable_timing -from A -to X [get_cells {g_hold[0].stage}]
set_dont_touch [get_cells {read_gate write_gate g_hold[0].stage}]

# phase clocks
set ::clock_tree_built 1
source $::env(HABIT_SDC)
set_propagated_clock [all_clocks]

# repair
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
