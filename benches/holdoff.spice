.csparam half_vdd={vdd/2}
.csparam half_vddd={vddd/2}
.csparam hit_charge={hit_charge}
.include core_bench.spice

vvth vth_board 0 {1.2 - threshold}
vread read_source 0 0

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
* the gate has been open for 32, KEEP 2 cycles after SAMPLE, and HIT 4 cycles after KEEP. CLEAR returns
* the sequencer to IDLE long before the next strobe. HIT is the bench's decision: a strobe is taken, and
* HIT raised, exactly where the sequencer would take it.
xkeep keep_source scheduled_level
xsample sample_source scheduled_level
xarm arm_source scheduled_level

* With ngspice's default trtol of 7 the time step collapsed where a 20 pC gate closes. The channel runs
* with the sequencer's RTL have trtol 1, which XSPICE sets, and so do these.
.option trtol=1
.save v(OUT) v(gate_n) v(xcore.reset_n) v(xcore.xmonostable.en)
.control
* FIRST TRACK
let wave = 0 * vector(8)
let rise = clock_first + 4 * clock_period + sample_rise
let fall = clock_first + 44 * clock_period + sample_fall
let wave[0] = rise
let wave[1] = 0
let wave[2] = rise + sample_rise_ramp
let wave[3] = logic_high
let wave[4] = fall
let wave[5] = logic_high
let wave[6] = fall + sample_fall_ramp
let wave[7] = 0
alter @i.xsample.ilevel[pwl] = wave
let template = @i.xshape.ipulse[pwl]
let template_length = length(template)
stop when time > 1u
tran 2n 40u 0 10n
delete all

* EVENTS
* Kinds: 0 the lone event at its set start, 1 a 20 pC event with no strobe, 2 a strobed hit at its offset
* from the end of the hold-off. The run pauses where each gate opens, where it closes and where RESET_N
* falls, and the sequencer's edges and the next event are set then. An altered scheduled level reads its
* first vertex at the next breakpoint. While a gate opens the pulse's own vertices are such breakpoints,
* and after it closes a stop 1 ns on makes one, since ngspice sets a breakpoint for each stop at a later
* time given during a run. Stops at a time use '>', because a stop with '=' was passed by where no time
* point fell exactly on it.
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
let taken = 0 * vector(count)
let hits = 0 * vector(count)
let rearms = 0 * vector(count)
let rearm = 0
let holdoff = 0
let ready = 0
let failed = 0
let index = 0
while index < count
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
  if start < time[length(time) - 1] + arming
    echo "Error: event $&index is placed too late to be read by its source"
    let failed = 1
    break
  end
  let wave = template
  let k = 0
  while k < template_length - 2
    let wave[k] = template[k + 2] - template[2] + start
    let wave[k + 1] = template[k + 3] * charges[index] / 1p
    let k = k + 2
  end
  let wave[template_length - 2] = 1
  let wave[template_length - 1] = 0
  alter @v.{$slot}.vshape[pwl] = wave
  let starts[index] = start

  * GATE OPENS
  let watch_end = start + 300n
  let strobe_edge = floor((start + 1u + strobe_delay - clock_first) / clock_period) + 1
  if kind <> 1
    let watch_end = clock_first + strobe_edge * clock_period
  end
  stop when time > $&start when v(gate_n) < $&half_vddd
  stop when time > $&watch_end
  resume
  delete all
  let opened = -1
  let gate_low = 2
  meas tran gate_low min v(gate_n) from=$&start
  if gate_low < half_vddd
    meas tran opened when v(gate_n)=$&half_vddd fall=1 td=$&start
  end
  if opened > start
    let open_edge = floor((opened + gate_n_delay - clock_first) / clock_period) + 1
    let wave = 0 * vector(4)
    let rise = clock_first + (open_edge + 2) * clock_period + arm_rise
    let wave[0] = rise
    let wave[1] = 0
    let wave[2] = rise + arm_rise_ramp
    let wave[3] = logic_high
    alter @i.xarm.ilevel[pwl] = wave

    * HOLD
    if kind <> 1 and open_edge <= strobe_edge
      let taken[index] = 1
      let drop_edge = strobe_edge + 10
      if drop_edge < open_edge + 33
        let drop_edge = open_edge + 33
      end
      let take = clock_first + (strobe_edge + 2) * clock_period
      let drop = clock_first + drop_edge * clock_period
      let release = drop + 2 * clock_period
      let hits[index] = drop + 6 * clock_period
      let wave = 0 * vector(8)
      let wave[0] = take + sample_rise
      let wave[1] = 0
      let wave[2] = take + sample_rise + sample_rise_ramp
      let wave[3] = logic_high
      let wave[4] = drop + sample_fall
      let wave[5] = logic_high
      let wave[6] = drop + sample_fall + sample_fall_ramp
      let wave[7] = 0
      alter @i.xsample.ilevel[pwl] = wave
      let wave[0] = take + keep_rise
      let wave[2] = take + keep_rise + keep_rise_ramp
      let wave[4] = release + keep_fall
      let wave[6] = release + keep_fall + keep_fall_ramp
      alter @i.xkeep.ilevel[pwl] = wave
    end

    * GATE CLOSES
    let settled = opened + 10n
    stop when time > $&settled when v(gate_n) > $&half_vddd
    resume
    delete all
    let closed = -1
    meas tran closed when v(gate_n)=$&half_vddd rise=1 td=$&settled
    let close_edge = floor((closed + gate_n_delay - clock_first) / clock_period) + 1
    if closed < opened or (taken[index] = 1 and (close_edge <= strobe_edge or close_edge + 2 < open_edge + 33))
      echo "Error: the gate of event $&index closed before its hold was scheduled"
      let failed = 1
      break
    end
    let wave = 0 * vector(4)
    let fall = clock_first + (close_edge + 3) * clock_period + arm_fall
    let wave[0] = fall
    let wave[1] = logic_high
    let wave[2] = fall + arm_fall_ramp
    let wave[3] = 0
    alter @i.xarm.ilevel[pwl] = wave
    let kick = time[length(time) - 1] + 1n
    stop when time > $&kick
    resume
    delete all

    * RE-ARM
    stop when v(xcore.reset_n) < $&half_vdd
    resume
    delete all
    let rearm = -1
    meas tran rearm when v(xcore.reset_n)=$&half_vdd fall=1 td=$&closed
    if rearm < closed
      echo "Error: the gate of event $&index did not re-arm"
      let failed = 1
      break
    end
    let rearms[index] = rearm
    let ready = rearm + holdoff + 200n
  else
    if kind < 2
      echo "Error: event $&index opened no gate"
      let failed = 1
      break
    end
  end

  * HOLD-OFF
  * The lone event's re-arm gives it, once the enable has risen.
  if index = 0 and failed = 0
    let enabled = -1
    let settled = rearm + 1u
    stop when time > $&settled
    resume
    delete all
    let ready = settled + 200n
    meas tran enabled when v(xcore.xmonostable.en)=$&half_vdd rise=1 td=$&rearm
    if enabled < rearm
      echo "Error: the monostable's enable did not rise after the lone event"
      let failed = 1
      break
    end
    let holdoff = enabled - rearm
  end
  if kind <> 1 and ready < watch_end + 200n
    let ready = watch_end + 200n
  end
  let index = index + 1
end
let finish = starts[count - 1] + 2.05u
if failed = 0 and time[length(time) - 1] < finish
  stop when time > $&finish
  resume
end

* ONSETS
* Each event must be resolved at its onset by its PWL's 0.25 ns vertices.
let points = length(time)
let later = time[1, points - 1]
let earlier = time[0, points - 2]
let gaps = later - earlier
let index = 0
while index < count
  let start = starts[index]
  let onset_end = start + 23n
  let inside = (earlier ge start) and (later le onset_end)
  let widest = vecmax(gaps * inside)
  if widest > 0.26n or widest <= 0
    echo "Error: the onset of event $&index is not resolved, with steps of up to $&widest s"
  end
  let index = index + 1
end

* LONE EVENT
let lone_held = -1
let reading = starts[0] + 1.99u
meas tran lone_held find v(OUT) at=$&reading
if taken[0] = 0 or lone_held < 0
  echo "Error: the lone event was not flagged"
end

* EACH CASE
* A case is taken when its gate opens and HIT follows its strobe, and left when neither happens. Any
* other outcome counts as partial. Each hit's offset from the end of its own hold-off is checked, since
* the hold-off was measured after another event, unless its gate opened before the enable's rise.
let case_taken = 0 * vector(5)
let differences_mv = 0 * vector(5)
let partial = 0
let case = 0
while case < 5
  let index = 2 * case + 2
  let hit = starts[index]
  let watch_end = hit + 1u
  let reading = hit + 1.99u
  let primer_rearm = rearms[index - 1]
  let gate_low = -1
  let held = -1
  let enabled = -1
  meas tran gate_low min v(gate_n) from=$&hit to=$&watch_end
  meas tran held find v(OUT) at=$&reading
  meas tran enabled when v(xcore.xmonostable.en)=$&half_vdd rise=1 td=$&primer_rearm
  if gate_low < -0.5 or held < 0 or (taken[index] = 1 and reading <= hits[index])
    echo "Error: case $&case could not be read"
  end
  let offset_error = hit - enabled - aims[case]
  if enabled < primer_rearm
    echo "Error: the enable of case $&case did not rise"
  end
  if enabled < hit + 50n and abs(offset_error) > 0.5n
    echo "Error: the hit of case $&case lies $&offset_error s from its aim at the end of its own hold-off"
  end
  let gated = gate_low lt $&half_vddd
  let flagged = taken[index]
  let case_taken[case] = gated * flagged
  if gated + flagged = 1
    let partial = partial + 1
  end
  let differences_mv[case] = flagged * (held - lone_held) * 1000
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
echo "holdoff_partial = $&partial"
.endc
