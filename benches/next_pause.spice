*ng_script
* Sourced by the driven benches before each resume, to find PAUSE, LEAD ahead of the next scheduled edge.
* A stop set in a sourced file does not take effect, so the bench sets the stop at PAUSE itself.
.control
* NEXT EDGE
* A stop's time is printed to six digits, so it may land up to 50 ps from the time asked for.
let scheduled = edge_cycles ge 0
let edge_times = scheduled * (clock_first + edge_cycles * clock_period + edge_delays) + 1 - scheduled
let pause = vecmin(edge_times) - lead
.endc
