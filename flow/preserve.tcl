# ==============================================================================
# preserve.tcl  Hand-placed gates kept out of resizing
# ==============================================================================

set_dont_touch [get_cells {read_gate read_driver write_gate write_driver g_hold*}]
set_dont_touch [get_nets  {read_phase_n write_phase_n RPH WPH}]
