# ==============================================================================
# cts_before.tcl  Clock gates hidden from the tree builder
# ==============================================================================

# The tree builder follows CLK through the phase gates and the DEN delay line
# to the output ports and crashes there (signal 11 in separateMacroRegSinks).
# The arcs are cut for the build and restored afterwards. The builder still
# drives the gates' clock pins as sinks of their own, so they are released
# from dont_touch until the tree stands.
set clock_gates [get_cells {read_gate write_gate g_hold[0].stage}]
unset_dont_touch $clock_gates
set_disable_timing -from A -to Y [get_cells {read_gate write_gate}]
set_disable_timing -from A -to X [get_cells {g_hold[0].stage}]
