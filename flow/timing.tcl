# ==============================================================================
# timing.tcl  Routed slack and SDF at one corner
# ==============================================================================

# One corner a session, because a generated clock's latency is otherwise taken
# from the slow corner and set against fast data.
set results $::env(HABIT_RESULTS)
set corner  $::env(HABIT_CORNER)
set liberty $::env(HABIT_LIBERTY)

# ------------------------------------------------------------------------------
# Load
# ------------------------------------------------------------------------------

read_liberty $liberty
read_db      $results/6_final.odb


set ::clock_tree_built 1
read_sdc $::env(HABIT_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# supply pins left open
set open_supplies 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm getSigType] in {POWER GROUND} && [$iterm getNet] eq "NULL"} {
      puts "open supply pin [$inst getName]/[[$iterm getMTerm] getName]"
      incr open_supplies
    }
  }
}
puts "open supply pins $open_supplies"

write_sdf -include_typ -divider / -digits 4 $::env(HABIT_SDF)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
