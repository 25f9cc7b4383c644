*ng_script
* Sourced by the driven benches where the run paused as GATE_N fell after START. Where a gate opened, it
* schedules ARM, and the hold if STROBE_WANTED and the strobe at STROBE_EDGE finds the synchronised gate,
* as rtl/sequencer.sv does. STROBED says whether the hold was scheduled.
.control
* GATE OPENS
let opened = -1
let gate_low = 2
let strobed = 0
meas tran gate_low min v(gate_n) from=$&start
if gate_low < half_vddd
  meas tran opened when v(gate_n)=$&half_vddd fall=1 td=$&start
end
if opened > start
  let open_edge = floor((opened + gate_n_fall_delay - clock_first) / clock_period) + 1
  let edge_cycles[0] = open_edge + 2
  if strobe_wanted = 1 and open_edge <= strobe_edge
    let strobed = 1
    let drop_edge = strobe_edge + 10
    if drop_edge < open_edge + 33
      let drop_edge = open_edge + 33
    end
    let edge_cycles[1] = strobe_edge + 2
    let edge_cycles[2] = strobe_edge + 2
    let edge_cycles[3] = drop_edge
    let edge_cycles[4] = drop_edge + 2
  end
  let settled = opened + 10n
end
.endc
