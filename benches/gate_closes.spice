*ng_script
* Sourced by the driven benches where the run paused as GATE_N rose after SETTLED. It schedules ARM's
* fall, and sets FAILED where the gate closed before the hold that it carries was scheduled.
.control
* GATE CLOSES
let closed = -1
meas tran closed when v(gate_n)=$&half_vddd rise=1 td=$&settled
let close_edge = floor((closed + gate_n_rise_delay - clock_first) / clock_period) + 1
if closed < opened or (strobed = 1 and (close_edge <= strobe_edge or close_edge + 2 < open_edge + 33))
  echo "Error: the gate of event $&index closed before its hold was scheduled"
  let failed = 1
end
let edge_cycles[5] = close_edge + 3
.endc
