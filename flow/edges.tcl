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
foreach port {keep sample arm read_trig hit pedestal} {
  foreach edge {rise fall} {
    lappend paths "\"$port $edge\": [report -${edge}_to [get_ports $port]]"
  }
}
set out [open $::env(SEQUENCER_EDGES_JSON) w]
puts $out "\{[join $paths ",\n"]\}"
close $out
