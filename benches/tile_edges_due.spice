*ng_script
* Sourced by each driven tile bench at a pause that falls LEAD ahead of the next scheduled edge. A stop
* set in a sourced file does not take effect, so the bench sets the stop at BETWEEN itself.
.control
* EDGES DUE
* Each edge due within LEAD is set as a ramp of its level's PWL, and its supply charge as a triangle of
* its toggle's PWL from the registers' clock edge. Each PWL sets a breakpoint at its first vertex from
* any breakpoint before it, and at its next from each vertex, so a stop that can never fire at BETWEEN
* puts a breakpoint between this pause and the edges.
let first_edge = vecmin(edge_times)
let between = (now + first_edge) / 2
if first_edge - now < 0.5n
  echo "Error: the run paused at $&now s, too close to the edge at $&first_edge s"
  let failed = 1
end
let slot = 0
while slot < slot_count
  if scheduled[slot] = 1 and edge_times[slot] < now + lead
    let level = edge_levels[slot]
    let wave = 0 * vector(4)
    let wave[0] = edge_times[slot]
    let wave[1] = levels[level]
    let wave[2] = edge_times[slot] + edge_ramps[slot]
    let wave[3] = edge_finals[slot] * logic_high
    let width = level_widths[level]
    let toggle = 0 * vector(6)
    let toggle[0] = edge_times[slot] - edge_delays[slot]
    let toggle[2] = toggle[0] + width / 2
    let toggle[3] = 2 * level_charges[level] / width
    let toggle[4] = toggle[0] + width
    let named = 0
    foreach level_name $level_names
      if named = level
        alter @i.{$level_name}.ilevel[pwl] = wave
        alter @i.{$level_name}.itoggle[pwl] = toggle
      end
      let named = named + 1
    end
    let levels[level] = wave[3]
    let edge_cycles[slot] = -1
    let ramp_ends[ramp_count] = wave[0]
    let ramp_ends[ramp_count + 1] = wave[2]
    let ramp_count = ramp_count + 2
  end
  let slot = slot + 1
end
.endc
