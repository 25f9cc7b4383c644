*ng_script
* Sourced from a control block after a run, with onset_pulses set to the pmt_pulse instances that the run
* must resolve. ngspice reads a sourced file as a netlist unless its first line is *ng_script.
.control
* ONSET VERTICES
* The onset is the pulse's last vertex at zero and the 92 after it, 0.25 ns apart. Each must lie within
* 0.5 ps of a time point. A vertex closer to another breakpoint than ngspice's least spacing, 5e-5 of the
* largest step or 0.5 ps at a 10 ns step, is merged with it, and the driven benches' stops land there. A
* vertex that a source was not asked for in time is stepped over and lies 0.25 ns from the nearest point.
if $?onset_pulses = 0
  echo "Error: onset_pulses is not set, so no pulse's onset was checked"
end
let onset_events = 0
foreach onset_pulse $onset_pulses
  let onset_vertices = 0
  let onset_vertices = @v.{$onset_pulse}.vshape[pwl]
  let onset_pairs = length(onset_vertices) / 2
  let onset_first = 1
  while onset_first < onset_pairs - 1 and onset_vertices[2 * onset_first + 1] = 0
    let onset_first = onset_first + 1
  end
  let onset_start = onset_first - 1
  if onset_start < 0 or onset_start + 93 > onset_pairs
    echo "Error: $onset_pulse has no onset of 93 vertices"
  else
    let onset_lost = 0
    let onset_uneven = 0
    let onset_k = onset_start
    while onset_k < onset_start + 93
      let onset_at = onset_vertices[2 * onset_k]
      if vecmin(abs(time - onset_at)) > 0.5p
        let onset_lost = onset_lost + 1
      end
      if onset_k > onset_start
        if abs(onset_at - onset_vertices[2 * onset_k - 2] - 0.25n) > 1f
          let onset_uneven = onset_uneven + 1
        end
      end
      let onset_k = onset_k + 1
    end
    if onset_uneven > 0
      echo "Error: the onset of $onset_pulse is not a vertex every 0.25 ns"
    end
    if onset_lost > 0
      echo "Error: $&onset_lost of the 93 onset vertices of $onset_pulse were not time points"
    end
    let onset_events = onset_events + 1
  end
end
echo "onset_checked_events $&onset_events"
.endc
