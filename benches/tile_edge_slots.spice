*ng_script
* Sourced once by each driven tile bench, before its first run, to set up the three sequencers' output
* edges. ngspice reads a sourced file as a netlist unless its first line is *ng_script.
.control
* SEQUENCER EDGES
* Each output edge of each sequencer has a slot, which holds the number of the clock edge at which the
* registers switch it, or -1. Channel c has slots 6c to 6c + 5: ARM rising, KEEP rising, SAMPLE rising,
* SAMPLE falling, KEEP falling and ARM falling. It has levels 3c to 3c + 2: KEEP, SAMPLE and ARM, whose
* sources are named in level_names in that order.
set level_names = ( xkeep_a xsample_a xarm_a xkeep_b xsample_b xarm_b xkeep_c xsample_c xarm_c )
let clock_first = 5.5n + clock_arrival
let strobe_delay = 0.56n + strobe_rise_delay
let slot_count = 18
let edge_levels = 0 * vector(slot_count)
let edge_finals = 0 * vector(slot_count)
let edge_delays = 0 * vector(slot_count)
let edge_ramps = 0 * vector(slot_count)
let channel = 0
while channel < 3
  let first = 6 * channel
  let base = 3 * channel
  let edge_levels[first] = base + 2
  let edge_levels[first + 1] = base
  let edge_levels[first + 2] = base + 1
  let edge_levels[first + 3] = base + 1
  let edge_levels[first + 4] = base
  let edge_levels[first + 5] = base + 2
  let edge_finals[first] = 1
  let edge_finals[first + 1] = 1
  let edge_finals[first + 2] = 1
  let edge_delays[first] = arm_rise
  let edge_delays[first + 1] = keep_rise
  let edge_delays[first + 2] = sample_rise
  let edge_delays[first + 3] = sample_fall
  let edge_delays[first + 4] = keep_fall
  let edge_delays[first + 5] = arm_fall
  let edge_ramps[first] = arm_rise_ramp
  let edge_ramps[first + 1] = keep_rise_ramp
  let edge_ramps[first + 2] = sample_rise_ramp
  let edge_ramps[first + 3] = sample_fall_ramp
  let edge_ramps[first + 4] = keep_fall_ramp
  let edge_ramps[first + 5] = arm_fall_ramp
  let channel = channel + 1
end
* Each level's toggle draws its charge from VDDD over its width, by the routed design's power report.
let level_charges = 0 * vector(9)
let level_widths = 0 * vector(9)
let channel = 0
while channel < 3
  let level_charges[3 * channel] = keep_charge
  let level_charges[3 * channel + 1] = sample_charge
  let level_charges[3 * channel + 2] = arm_charge
  let level_widths[3 * channel] = keep_width
  let level_widths[3 * channel + 1] = sample_width
  let level_widths[3 * channel + 2] = arm_width
  let channel = channel + 1
end
let edge_cycles = 0 * vector(slot_count) - 1
let levels = 0 * vector(9)
let lead = 3n
let ramp_ends = 0 * vector(600)
let ramp_count = 0
.endc
