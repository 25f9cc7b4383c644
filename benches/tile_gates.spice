*ng_script
* Sourced by the driven tile benches at every pause, to follow each channel's gate on its GATE_N since
* SINCE. A gate that opened gets ARM, and the hold if a strobe in STROBE_EDGES finds its synchronised
* gate, as rtl/sequencer.sv does. A gate that closed gets ARM's fall, and FAILED is set where it closed
* before the hold that it carries was scheduled. A time substituted into a command keeps six digits,
* so the fall is looked for from 1 ns before SINCE, where the gate was still closed.
.control
* GATES
let channel = 0
foreach letter a b c
  let level = v(gate_n_$letter)[length(time) - 1]

  * GATE OPENS
  if gate_open[channel] = 0 and level < half_vddd
    let opened = -1
    let look_from = since - 1n
    meas tran opened when v(gate_n_$letter)=$&half_vddd fall=1 td=$&look_from
    if opened < look_from
      echo "Error: the fall of GATE_N on channel $letter could not be read"
      let failed = 1
    end
    let open_edge = floor((opened + gate_n_fall_delay - clock_first) / clock_period) + 1
    let first = 6 * channel
    let edge_cycles[first] = open_edge + 2
    let gate_open[channel] = 1
    let open_edges[channel] = open_edge
    let settled_at[channel] = opened + 10n
    let hold_edges[channel] = -1
    let index = 0
    while index < length(strobe_edges)
      let strobe_edge = strobe_edges[index]
      if hold_edges[channel] < 0 and open_edge <= strobe_edge and strobe_edge <= open_edge + 60
        let hold_edges[channel] = strobe_edge
        let drop_edge = strobe_edge + 10
        if drop_edge < open_edge + 33
          let drop_edge = open_edge + 33
        end
        let edge_cycles[first + 1] = strobe_edge + 2
        let edge_cycles[first + 2] = strobe_edge + 2
        let edge_cycles[first + 3] = drop_edge
        let edge_cycles[first + 4] = drop_edge + 2
      end
      let index = index + 1
    end
  end

  * GATE CLOSES
  if gate_open[channel] = 1 and level > half_vddd and now > settled_at[channel]
    let closed = -1
    let settled = settled_at[channel]
    meas tran closed when v(gate_n_$letter)=$&half_vddd rise=1 td=$&settled
    if closed < settled
      echo "Error: the rise of GATE_N on channel $letter could not be read"
      let failed = 1
    end
    let close_edge = floor((closed + gate_n_rise_delay - clock_first) / clock_period) + 1
    let hold_edge = hold_edges[channel]
    if hold_edge >= 0 and (close_edge <= hold_edge or close_edge + 2 < open_edges[channel] + 33)
      echo "Error: the gate of channel $letter closed before its hold was scheduled"
      let failed = 1
    end
    let edge_cycles[6 * channel + 5] = close_edge + 3
    let gate_open[channel] = 0
  end
  let channel = channel + 1
end
.endc
