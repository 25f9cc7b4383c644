set results $::env(SEQUENCER_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(SEQUENCER_LIBERTY)

# ROUTING
puts "routed = [design_is_routed]"
puts "antenna_violations = [check_antennas]"

# CELLS
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" [expr {$area / $micron / $micron}]]
puts [format "die_area_um2 = %.1f" [expr {[[$block getDieArea] area] / double($micron) / $micron}]]

# CONSTRAINTS
# The SDC picks its reference register from the routed parasitics, and its loads count only once the
# SPEF is read again.
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

# Drivers left without parasitics must be outputs that drive no net, such as the tree's dummy loads.
set floating {}
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm getIoType] eq "OUTPUT" && [$iterm getNet] eq "NULL"} {
      lappend floating [$inst getName]/[[$iterm getMTerm] getName]
    }
  }
}
puts "floating_outputs = [lsort $floating]"
puts "begin annotation"
report_parasitic_annotation -report_unannotated
puts "end annotation"

sta::redirect_string_begin
check_setup -verbose
set unchecked [string trim [sta::redirect_string_end]]
puts $unchecked
puts "check_setup_lines = [llength [split $unchecked \n]]"

# SLACK
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
report_checks -path_delay max -group_path_count 1
report_checks -path_delay min -group_path_count 1
