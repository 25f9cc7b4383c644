*ng_script
* Sourced by each driven bench after its run.
.control
* RAMPS
* Every ramp of KEEP, SAMPLE and ARM must start and end on a time point. ngspice drops a breakpoint that
* lies within 5e-5 of the largest step after a time point, 0.5 ps here, so an end may miss by that much.
* A bench may set ramp_tolerance to allow more.
let ramp_allowed = 0.5p
if $?ramp_tolerance
  let ramp_allowed = $ramp_tolerance
end
let index = 0
while index < ramp_count
  let ramp_end = ramp_ends[index]
  let nearest = vecmin(abs(time - ramp_end))
  if nearest > ramp_allowed
    echo "Error: a ramp's end at $&ramp_end s is $&nearest s from the nearest time point"
  end
  let index = index + 1
end
if ramp_count = 0
  echo "Error: no ramp was set"
end
.endc
