# ==============================================================================
# habit_ctrl.sdc  Timing constraints of the control logic
# ==============================================================================

current_design habit_ctrl

set clk_period  10.0
set input_max    3.0
set input_min    0.5
set output_max   3.0
set release_time 0.5
set decode_time  2.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition  0.1 [get_ports CLK]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set inputs [all_inputs -no_clocks]
set_input_delay -max $input_max -clock clk $inputs
set_input_delay -min $input_min -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

set_load 0.02 [all_outputs]

set_output_delay -max $output_max -clock clk [get_ports {DQ[*]}]
set_output_delay -min 0.0         -clock clk [get_ports {DQ[*] DEN}]

# DEN holds for the delay line after CLK falls, so only its release before the
# next rising edge is required.
set_output_delay -max $release_time -clock clk [get_ports DEN]

# The decoder must settle on AL before a phase rises, and AL must not move
# until the phase has fallen, so hold is taken at the falling edge. RPH and WPH
# are CLK gated by the latched enables and are timed as clocks of their own once
# the tree is built. The tree builder crashes on a clock that ends at a port.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name read_phase  -source [get_ports CLK] -combinational [get_ports RPH]
  create_generated_clock -name write_phase -source [get_ports CLK] -combinational [get_ports WPH]
  foreach phase {read_phase write_phase} {
    set_output_delay -max $decode_time -clock $phase            -add_delay [get_ports {AL[*]}]
    set_output_delay -min 0.0          -clock $phase -clock_fall -add_delay [get_ports {AL[*]}]
  }

  # The latched enables must settle before the clock rises at a gate and hold
  # until it falls. OpenSTA infers no gating check on these gates, so each is
  # a data check against the gate's clock pin. Data checks default to zero
  # cycles, so the phase gates take their setup at the next rising edge, and
  # every hold is taken at the falling edge of the same cycle.
  set den_gate [get_full_name [get_cells -of_objects \
      [get_pins -of_objects [get_nets {clk_delayed[5]}] -filter "direction==input"]]]
  if {![string match sg13g2_a21o_* [get_property [get_cells $den_gate] ref_name]]} {
    error "the DEN gate behind the delay line was not found"
  }
  set enables {}
  foreach {clock_pin enable_pin} [list read_gate/A  read_gate/B \
                                       write_gate/A write_gate/B \
                                       $den_gate/A2 $den_gate/A1] {
    set_data_check -rise_from [get_pins $clock_pin] -to [get_pins $enable_pin] -setup 0.0
    set_data_check -fall_from [get_pins $clock_pin] -to [get_pins $enable_pin] -hold  0.0
    lappend enables $enable_pin
  }
  set_multicycle_path -setup  1 -to [get_pins {read_gate/B write_gate/B}]
  set_multicycle_path -hold  -1 -to [get_pins $enables]
} else {
  set_output_delay -max $decode_time -clock clk [get_ports {AL[*]}]
}
