*ng_script
* Sourced once by each driven bench, before its first run, to set up the sequencer's output edges.
* ngspice reads a sourced file as a netlist unless its first line is *ng_script.
.control
* SEQUENCER EDGES
* Each output edge of the sequencer has a slot, which holds the number of the clock edge at which the
* registers switch it, or -1. The slots are 0 ARM rising, 1 KEEP rising, 2 SAMPLE rising, 3 SAMPLE
* falling, 4 KEEP falling and 5 ARM falling, and the levels are 0 KEEP, 1 SAMPLE and 2 ARM.
let clock_first = 5.5n + clock_arrival
let strobe_delay = 0.56n + strobe_rise_delay
compose edge_levels values 2 0 1 1 0 2
compose edge_finals values 1 1 1 0 0 0
let edge_delays = 0 * vector(6)
let edge_delays[0] = arm_rise
let edge_delays[1] = keep_rise
let edge_delays[2] = sample_rise
let edge_delays[3] = sample_fall
let edge_delays[4] = keep_fall
let edge_delays[5] = arm_fall
let edge_ramps = 0 * vector(6)
let edge_ramps[0] = arm_rise_ramp
let edge_ramps[1] = keep_rise_ramp
let edge_ramps[2] = sample_rise_ramp
let edge_ramps[3] = sample_fall_ramp
let edge_ramps[4] = keep_fall_ramp
let edge_ramps[5] = arm_fall_ramp
let edge_cycles = 0 * vector(6) - 1
let levels = 0 * vector(3)
let lead = 3n
let ramp_ends = 0 * vector(400)
let ramp_count = 0
.endc
