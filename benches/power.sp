Apugate quiescent power from both supplies, idle and armed
.param vdd=3.3 vddd=1.2 threshold=7m
.csparam analog_supply={vdd}
.include core_bench.spice

* The steps that the driven benches share are sourced by the project's path, which signoff writes for
* $ROOT, since signoff copies no sourced file into its run folder.

vvth vth_board 0 {1.2 - threshold}

* SEQUENCER OUTPUTS
* After RST_N rises at 50 ns, the sequencer tracks the hold once, from the fourth clock edge to the 44th,
* and then idles with every output low, as rtl/sequencer.sv does with no strobe and no gate.

.save i(vvdd) i(vvddd)
.control
* SEQUENCER EDGES
source $ROOT/benches/edge_slots.spice

* FIRST TRACK
let edge_cycles[2] = 4
let edge_cycles[3] = 44
let failed = 0
stop when time > 50n
tran 2n 2u 0 10n
delete all
while vecmax(edge_cycles) >= 0 and failed = 0
  * NEXT EDGE
  source $ROOT/benches/next_pause.spice
  stop when time > $&pause
  resume
  delete all
  let now = time[length(time) - 1]
  if now > pause
    * EDGES DUE
    source $ROOT/benches/edges_due.spice
    stop when time > $&between when time < 0
  else
    echo "Error: the run ended before the first track"
    let failed = 1
  end
end
resume

* RAMPS
source $ROOT/benches/ramp_check.spice

* The currents are taken over the last 0.5 us, long after the first track. Both supplies source current,
* which reads negative.
let vdd_current = 1
let vddd_current = 1
meas tran vdd_current avg i(vvdd) from=1.5u to=2u
meas tran vddd_current avg i(vvddd) from=1.5u to=2u
if vdd_current >= 0 or vddd_current > 0
  echo "Error: a supply current was not measured, or flows into its supply"
end
let power_mw = -(analog_supply * vdd_current + logic_high * vddd_current) * 1000
echo "power_mw = $&power_mw"
.endc
.end
