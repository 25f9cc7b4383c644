.csparam half_vdd={vdd/2}
.csparam half_vddd={vddd/2}
.csparam hit_charge={hit_charge}
.include core_bench.spice

* The steps that the driven benches share are sourced by the project's path, which signoff writes for
* $ROOT, since signoff copies no sourced file into its run folder.

vvth vth_board 0 {1.2 - threshold}

* EVENTS
* A lone event of the hit's charge first, strobed 1.0 us after it. Its re-arm gives the hold-off, from
* RESET_N's fall to the rise of the monostable's enable. Then five cases, each a 20 pC event with no
* strobe and a hit 10 ns and 2 ns before the end of the hold-off that follows its gate, at it, and 5 ns
* and 100 ns after it, strobed 1.0 us after the hit. The hold-off follows the corner, so each later event
* is placed while the run is paused. Every event is the board's pulse shape, read from an instance that
* starts after the run, scaled to its charge.
xshape anode pmt_pulse charge=1p start=1
xlone anode placed_pulse arming=150n
xprimer1 anode placed_pulse arming=150n
xprimer2 anode placed_pulse arming=150n
xprimer3 anode placed_pulse arming=150n
xprimer4 anode placed_pulse arming=150n
xprimer5 anode placed_pulse arming=150n
xhit1 anode placed_pulse arming=300n
xhit2 anode placed_pulse arming=300n
xhit3 anode placed_pulse arming=300n
xhit4 anode placed_pulse arming=300n
xhit5 anode placed_pulse arming=300n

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
* Kinds: 0 the lone event at its set start, 1 a 20 pC event with no strobe, 2 a strobed hit at its offset
* from the end of the hold-off. Each event goes through phases: 0 placed, 1 waiting for its gate to open,
* 2 for it to close, 3 for RESET_N to fall, and after the lone event 4 for its hold-off. Phase 5 runs to
* the end. Stops at a time use '>', because a stop with '=' was passed by where no time point fell
* exactly on it.
let count = 11
let kinds = 0 * vector(count)
let charges = 0 * vector(count)
let kinds[0] = 0
let charges[0] = hit_charge
let index = 1
while index < count
  let kinds[index] = 1
  let charges[index] = 20p
  let kinds[index + 1] = 2
  let charges[index + 1] = hit_charge
  let index = index + 2
end
let aims = 0 * vector(5)
let aims[0] = -10n
let aims[1] = -2n
let aims[2] = 0
let aims[3] = 5n
let aims[4] = 100n
let starts = 0 * vector(count)
let rearms = 0 * vector(count)
let rearm = 0
let holdoff = 0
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
    let arming = 150n
    let case = floor((index + 1) / 2)
    if kind = 1
      let start = ready
      set slot = xprimer$&case
    end
    if kind = 2
      let start = rearm + holdoff + aims[case - 1]
      set slot = xhit$&case
      let arming = 300n
    end
    if start < now + arming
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
  if phase = 4
    stop when time > $&settled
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
      let rearms[index] = rearm
      let ready = rearm + holdoff + 200n
      let next_event = 1
      if index = 0
        let settled = rearm + 1u
        let phase = 4
        let next_event = 0
      end
    end

    * HOLD-OFF
    * The lone event's re-arm gives it, once the enable has risen.
    if handled = 4
      let enabled = -1
      meas tran enabled when v(xcore.xmonostable.en)=$&half_vdd rise=1 td=$&rearm
      if enabled < rearm
        echo "Error: the monostable's enable did not rise after the lone event"
        let failed = 1
        break
      end
      let holdoff = enabled - rearm
      let ready = settled + 200n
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
set onset_pulses = ( xlone xprimer1 xprimer2 xprimer3 xprimer4 xprimer5 xhit1 xhit2 xhit3 xhit4 xhit5 )
source $ROOT/benches/onset_check.spice

* LONE EVENT
* Its gate opened, or the run stopped above. It must also have been held: SAMPLE fell after it, before
* the reading, and OUT rose from the level of the first track by at least half of what the event carries
* at the nominal 50 mV/pC. The integrator's rise by the end of SAMPLE is the measure of a held charge.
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
if lone_drop < lone_start or lone_drop > reading or lone_held - pedestal < 25m * hit_charge / 1p or lone_step <= 0
  echo "Error: the lone event was not held"
end

* EACH CASE
* A case is taken when its gate opened on GATE_N before its strobe was synchronised, and SAMPLE fell
* after that with the integrator at least half as far from its reset level as after the lone event. The
* held difference reads OUT whether the case was taken or not, so a partly held hit fails it. Each hit's
* offset from the end of its own hold-off is checked, since the hold-off was measured after another event.
* SAMPLE's falls are found on the time points rather than by meas, since a case may have none.
let points = length(time)
let sampled = v(sample) gt half_vddd
let falls = sampled[0, points - 2] * (1 - sampled[1, points - 1])
let fall_times = time[1, points - 1]
let case_taken = 0 * vector(5)
let differences_mv = 0 * vector(5)
let case = 0
while case < 5
  let index = 2 * case + 2
  let hit = starts[index]
  let strobe_edge = floor((hit + 1u + strobe_delay - clock_first) / clock_period) + 1
  let watch_end = clock_first + strobe_edge * clock_period
  let reading = hit + 1.99u
  let primer_rearm = rearms[index - 1]
  let gate_low = -1
  let held = -1
  let enabled = -1
  let drop = -1
  let int_held = -1
  meas tran gate_low min v(gate_n) from=$&hit to=$&watch_end
  meas tran held find v(OUT) at=$&reading
  meas tran enabled when v(xcore.xmonostable.en)=$&half_vdd rise=1 td=$&primer_rearm
  let window = falls * (fall_times gt hit) * (fall_times lt reading)
  if vecmax(window) > 0
    let drop = vecmin(window * fall_times + 1 - window)
    meas tran int_held find v(xcore.int) at=$&drop
    if reading < drop + 6 * clock_period
      echo "Error: case $&case is read before HIT would rise"
    end
  end
  if gate_low < -0.5 or held < 0
    echo "Error: case $&case could not be read"
  end
  if enabled < primer_rearm
    echo "Error: the enable of case $&case did not rise"
  end
  let offset_error = hit - enabled - aims[case]
  if abs(offset_error) > 0.5n
    echo "Error: the hit of case $&case lies $&offset_error s from its aim at the end of its own hold-off"
  end
  let gated = gate_low lt $&half_vddd
  let charged = (drop gt hit) and (drop lt reading) and ((int_held - int_reset) gt (0.5 * lone_step))
  let case_taken[case] = gated * charged
  let differences_mv[case] = (held - lone_held) * 1000
  let case = case + 1
end

* FIGURES
let holdoff_ns = holdoff * 1e9
echo "holdoff_ns = $&holdoff_ns"
echo "lone_held_v = $&lone_held"
let case = 0
foreach aim minus10ns minus2ns 0ns plus5ns plus100ns
  let value = case_taken[case]
  echo "holdoff_{$aim}_taken = $&value"
  let value = differences_mv[case]
  echo "holdoff_{$aim}_mv = $&value"
  let case = case + 1
end
.endc
