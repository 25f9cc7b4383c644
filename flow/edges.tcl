set results $::env(SEQUENCER_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(SEQUENCER_LIBERTY)
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

# The bridges stand for the nominal edges, so the SDC's derates are taken off.
unset_timing_derate

proc report {args} {
  sta::redirect_string_begin
  report_checks -path_delay max -format json {*}$args
  return [sta::redirect_string_end]
}

# A falling reset has no check, so the inputs' paths are reported unconstrained too.
set paths [list "\"clock_arrival_ns\": [mean_clock_arrival clk]"]
foreach port {rst_n gate_n strobe read_req clear} {
  foreach edge {rise fall} {
    lappend paths "\"$port $edge\": [report -unconstrained -${edge}_from [get_ports $port]]"
  }
}
foreach port {keep sample arm read_trig hit pedestal gate_fault} {
  foreach edge {rise fall} {
    lappend paths "\"$port $edge\": [report -${edge}_to [get_ports $port]]"
  }
}

# CLOCK EDGE
# The latest arrival and transition at a register's clock pin, rising, bound the tree's switching.
set latest 0.0
set latest_slew 0.0
foreach pin [all_registers -clock_pins] {
  set arrival [get_property $pin arrival_max_rise]
  if {$arrival > $latest} {
    set latest $arrival
    set latest_slew [get_property $pin slew_max_rise]
  }
}
lappend paths "\"clock_sinks\": [llength [all_registers -clock_pins]]"
lappend paths "\"latest_clock_arrival_ns\": $latest"
lappend paths "\"latest_clock_slew_ns\": $latest_slew"

# POWER
# Every input is still, so the clock alone switches the design. Then each output's register toggles at
# TOGGLE_ACTIVITY transitions per cycle, one output at a time, and the difference is that output's.
proc power_report {} {
  sta::redirect_string_begin
  report_power -digits 6
  return [sta::redirect_string_end]
}

proc quoted {text} {
  return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $text]\""
}

set toggle_activity 0.5
set_power_activity -input -activity 0.0
lappend paths "\"toggle_activity\": $toggle_activity"
lappend paths "\"power idle\": [quoted [power_report]]"
foreach port {keep sample arm read_trig hit pedestal gate_fault} {
  set outputs {}
  foreach cell [get_fanin -to [get_ports $port] -startpoints_only -only_cells -flat] {
    foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
      lappend outputs $pin
    }
  }
  set names {}
  foreach pin $outputs {
    lappend names [quoted [get_full_name $pin]]
  }
  set_power_activity -pins $outputs -activity $toggle_activity
  lappend paths "\"power $port\": {\"pins\": \[[join $names ", "]\], \"report\": [quoted [power_report]]}"
  unset_power_activity -pins $outputs
}

set out [open $::env(SEQUENCER_EDGES_JSON) w]
puts $out "\{[join $paths ",\n"]\}"
close $out
