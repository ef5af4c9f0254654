# ==============================================================================
# pdn_before.tcl  Hand-placed gates opened for supply connection
# ==============================================================================

# global_connect skips dont_touch instances and would leave their VDD and VSS
# pins open. preserve.tcl sets dont_touch again after the grid.
unset_dont_touch [get_cells {read_gate read_driver write_gate write_driver g_hold*}]
