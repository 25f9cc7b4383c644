Apugate pile-up of 2 pC at 50, 300 and 600 ns after the re-arm that follows a 20 pC event
.param vdd=3.3 vddd=1.2 threshold=7m
.csparam half_vdd={vdd/2}
.csparam half_vddd={vddd/2}
.include core_bench.spice

* The steps that the driven benches share are sourced by the project's path, which signoff writes for
* $ROOT, since signoff copies no sourced file into its run folder.

vvth vth_board 0 {1.2 - threshold}

* EVENTS
* A lone 2 pC event first, then three cases. Each case is a 20 pC event with no strobe, so the hold keeps
* the previous result, and a 2 pC event a set time after RESET_N falls at the end of that gate. Every 2 pC
* event is strobed 1.0 us after it. The re-arm time follows the corner, so each later event is placed
* while the run is paused. Every event is the board's pulse shape, read from an instance that starts
* after the run, scaled to its charge.
xshape anode pmt_pulse charge=1p start=1
xlone anode placed_pulse arming=150n
xlarge1 anode placed_pulse arming=150n
xlarge2 anode placed_pulse arming=150n
xlarge3 anode placed_pulse arming=150n
xsmall1 anode placed_pulse arming=40n
xsmall2 anode placed_pulse arming=40n
xsmall3 anode placed_pulse arming=40n

* SEQUENCER OUTPUTS
* The control block switches KEEP, SAMPLE and ARM where rtl/sequencer.sv switches them, with no clock in
* the run. RST_N rises at 50 ns, its synchroniser lets the registers go at the third clock edge after it,
* and the first track holds SAMPLE high from the fourth edge to the 44th. GATE_N reaches two synchronising
* flops, so the synchronised gate rises at the second edge after GATE_N falls and falls at the second after
* it rises, and ARM, which is that gate or its last value, rises one edge later and falls two edges later.
* STROBE takes two flops and an edge detect, so a strobe is taken at the third edge after it, when the
* synchronised gate is high there. KEEP and SAMPLE rise at that edge, SAMPLE falls 8 cycles later once
* the gate has been open for 32, and KEEP 2 cycles after SAMPLE. CLEAR returns the sequencer to IDLE
* long before the next strobe. The bench raises no HIT. The taken figures count a case only where its
* gate opened on GATE_N and the integrator held its charge when SAMPLE fell, and the held figures read
* OUT against the lone event's.

* With ngspice's default trtol of 7 the time step collapsed where a 20 pC gate closes. The channel runs
* with the sequencer's RTL have trtol 1, which XSPICE sets, and so do these.
.option trtol=1
.save v(OUT) v(gate_n) v(sample) v(xcore.int) v(xcore.reset_n) v(xcore.xmonostable.en)
.control
* SEQUENCER EDGES
source $ROOT/benches/edge_slots.spice

* EVENTS
* Kinds: 0 the lone event at its set start, 1 a 20 pC event with no strobe, 2 a strobed 2 pC event at its
* aim after the last re-arm. Each event goes through phases: 0 placed, 1 waiting for its gate to open,
* 2 for it to close and 3 for RESET_N to fall. Phase 5 runs to the end. Stops at a time use '>', because
* a stop with '=' was passed by where no time point fell exactly on it.
compose kinds values 0 1 2 1 2 1 2
compose aims values 0 0 50n 0 300n 0 600n
compose charges values 2p 20p 2p 20p 2p 20p 2p
compose armings values 150n 150n 40n 150n 40n 150n 40n
let count = 7
let starts = 0 * vector(count)
let rearm = 0
let ready = 0
let failed = 0
let index = 0
let phase = 0
let run_end = 40u
let template = @v.xshape.vshape[pwl]
let template_length = length(template)

* FIRST TRACK
let edge_cycles[2] = 4
let edge_cycles[3] = 44
stop when time > 50n
tran 2n 40u 0 10n
delete all
let now = time[length(time) - 1]
while phase < 6 and failed = 0
  * PLACE THE NEXT EVENT
  if phase = 0
    let kind = kinds[index]
    let start = 1.6u
    set slot = xlone
    let case = floor((index + 1) / 2)
    if kind = 1
      let start = ready
      set slot = xlarge$&case
    end
    if kind = 2
      let start = rearm + aims[index]
      set slot = xsmall$&case
    end
    if start < now + armings[index]
      echo "Error: event $&index is placed too late to be read by its source"
      let failed = 1
      break
    end
    let place_start = start
    let place_charge = charges[index]
    source $ROOT/benches/place_pulse.spice
    let starts[index] = start
    let watch_end = start + 300n
    let strobe_edge = floor((start + 1u + strobe_delay - clock_first) / clock_period) + 1
    if kind <> 1
      let watch_end = clock_first + strobe_edge * clock_period
    end
    let phase = 1
  end

  * NEXT EDGE
  source $ROOT/benches/next_pause.spice
  stop when time > $&pause

  * WATCHES
  if phase = 1
    stop when time > $&start when v(gate_n) < $&half_vddd
    stop when time > $&watch_end
  end
  if phase = 2
    stop when time > $&settled when v(gate_n) > $&half_vddd
  end
  if phase = 3
    stop when time > $&closed when v(xcore.reset_n) < $&half_vdd
  end
  if phase = 5
    stop when time > $&finish
  end
  resume
  delete all
  let now = time[length(time) - 1]
  if now > pause
    * EDGES DUE
    source $ROOT/benches/edges_due.spice
    stop when time > $&between when time < 0
  else
    let handled = phase
    let next_event = 0

    * GATE OPENS
    if handled = 1
      let strobe_wanted = kind ne 1
      source $ROOT/benches/gate_opens.spice
      if opened > start
        let phase = 2
      else
        if kind < 2
          echo "Error: event $&index opened no gate"
          let failed = 1
          break
        end
        let next_event = 1
      end
    end

    * GATE CLOSES
    if handled = 2
      source $ROOT/benches/gate_closes.spice
      if failed = 1
        break
      end
      let phase = 3
    end

    * RE-ARM
    if handled = 3
      let rearm = -1
      meas tran rearm when v(xcore.reset_n)=$&half_vdd fall=1 td=$&closed
      if rearm < closed
        echo "Error: the gate of event $&index did not re-arm"
        let failed = 1
        break
      end
      let ready = rearm + 1u
      let next_event = 1
    end

    if handled = 5
      let phase = 6
    end
    if next_event = 1
      if kind <> 1 and ready < watch_end + 200n
        let ready = watch_end + 200n
      end
      let index = index + 1
      let phase = 0
      if index = count
        let finish = starts[count - 1] + 2.05u
        let phase = 5
      end
    end
  end
  if phase < 6 and now > run_end - 1n
    echo "Error: the run ended in phase $&phase of event $&index"
    let failed = 1
  end
end

* RAMPS
source $ROOT/benches/ramp_check.spice

* ONSETS
set onset_pulses = ( xlone xlarge1 xlarge2 xlarge3 xsmall1 xsmall2 xsmall3 )
source $ROOT/benches/onset_check.spice

* LONE EVENT
* Its gate opened, or the run stopped above. It must also have been held: SAMPLE fell after it, before
* the reading, and OUT rose from the level of the first track by at least half of what 2 pC carries at
* the nominal 50 mV/pC. The integrator's rise by the end of SAMPLE is the measure of a held charge. The
* monostable's hold-off follows the lone event's re-arm.
let lone_start = starts[0]
let reading = lone_start + 1.99u
let pedestal = -1
let lone_held = -1
let int_reset = -1
let lone_int = -1
let lone_drop = -1
meas tran pedestal find v(OUT) at=$&lone_start
meas tran lone_held find v(OUT) at=$&reading
meas tran int_reset find v(xcore.int) at=$&lone_start
meas tran lone_drop when v(sample)=$&half_vddd fall=1 td=$&lone_start
if lone_drop > lone_start
  meas tran lone_int find v(xcore.int) at=$&lone_drop
end
let lone_step = lone_int - int_reset
if lone_drop < lone_start or lone_drop > reading or lone_held - pedestal < 50m or lone_step <= 0
  echo "Error: the lone 2 pC event was not held"
end
let rearm = -1
let enabled = -1
meas tran rearm when v(xcore.reset_n)=$&half_vdd fall=1 td=$&reading
meas tran enabled when v(xcore.xmonostable.en)=$&half_vdd rise=1 td=$&rearm
if rearm < reading or enabled < rearm
  echo "Error: the monostable's hold-off after the lone event could not be read"
end
let holdoff_ns = (enabled - rearm) * 1e9

* EACH CASE
* A case is taken when its gate opened on GATE_N before its strobe was synchronised, and SAMPLE fell
* after that with the integrator at least half as far from its reset level as after the lone event. The
* held difference reads OUT whether the case was taken or not, so a partly held event fails it.
* SAMPLE's falls are found on the time points rather than by meas, since a case may have none.
let points = length(time)
let sampled = v(sample) gt half_vddd
let falls = sampled[0, points - 2] * (1 - sampled[1, points - 1])
let fall_times = time[1, points - 1]
let case_taken = 0 * vector(4)
let differences_mv = 0 * vector(4)
foreach case 1 2 3
  let index = 2 * $case
  let small = starts[index]
  let strobe_edge = floor((small + 1u + strobe_delay - clock_first) / clock_period) + 1
  let watch_end = clock_first + strobe_edge * clock_period
  let reading = small + 1.99u
  let gate_low = -1
  let held = -1
  let drop = -1
  let int_held = -1
  meas tran gate_low min v(gate_n) from=$&small to=$&watch_end
  meas tran held find v(OUT) at=$&reading
  let window = falls * (fall_times gt small) * (fall_times lt reading)
  if vecmax(window) > 0
    let drop = vecmin(window * fall_times + 1 - window)
    meas tran int_held find v(xcore.int) at=$&drop
    if reading < drop + 6 * clock_period
      echo "Error: case $case is read before HIT would rise"
    end
  end
  if gate_low < -0.5 or held < 0
    echo "Error: case $case could not be read"
  end
  let gated = gate_low lt $&half_vddd
  let charged = (drop gt small) and (drop lt reading) and ((int_held - int_reset) gt (0.5 * lone_step))
  let case_taken[$case] = gated * charged
  let differences_mv[$case] = (held - lone_held) * 1000
end

* FIGURES
echo "lone_held_v = $&lone_held"
echo "holdoff_ns = $&holdoff_ns"
let value = case_taken[1]
echo "pileup_50ns_taken = $&value"
let value = case_taken[2]
echo "pileup_300ns_taken = $&value"
let value = case_taken[3]
echo "pileup_600ns_taken = $&value"
let value = differences_mv[1]
echo "pileup_50ns_mv = $&value"
let value = differences_mv[2]
echo "pileup_300ns_mv = $&value"
let value = differences_mv[3]
echo "pileup_600ns_mv = $&value"
.endc
.end
