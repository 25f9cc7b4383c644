Apugate linearity over seven charges from 0.2 to 20 pC
.param vdd=3.3 vddd=1.2 threshold=7m
.csparam half_vddd={vddd/2}
.include core_bench.spice

vvth vth_board 0 {1.2 - threshold}
vread read_source 0 0

* EVENTS
* After the first track of the hold, one event every 3.5 us, each strobed 1.0 us after it and read
* 1.69 us after it. The spacing covers the longest gate, ARM and the monostable's hold-off, so each
* event is taken whole.
* Each event is the board's pulse shape, read from an instance that starts after the run, scaled to its
* charge and placed by the control block.
xshape anode pmt_pulse charge=1p start=1
xq1 anode placed_pulse
xq2 anode placed_pulse
xq3 anode placed_pulse
xq4 anode placed_pulse
xq5 anode placed_pulse
xq6 anode placed_pulse
xq7 anode placed_pulse

* SEQUENCER OUTPUTS
* The control block switches KEEP, SAMPLE and ARM where rtl/sequencer.sv switches them, with no clock in
* the run. RST_N rises at 50 ns, its synchroniser lets the registers go at the third clock edge after it,
* and the first track holds SAMPLE high from the fourth edge to the 44th. GATE_N reaches two synchronising
* flops, so the synchronised gate rises at the second edge after GATE_N falls and falls at the second after
* it rises, and ARM, which is that gate or its last value, rises one edge later and falls two edges later.
* STROBE takes two flops and an edge detect, so a strobe is taken at the third edge after it, when the
* synchronised gate is high there. KEEP and SAMPLE rise at that edge, SAMPLE falls 8 cycles later once
* the gate has been open for 32, KEEP 2 cycles after SAMPLE, and HIT 4 cycles after KEEP. CLEAR returns
* the sequencer to IDLE long before the next strobe.
xkeep keep_source scheduled_level
xsample sample_source scheduled_level
xarm arm_source scheduled_level

* With ngspice's default trtol of 7 the time step collapsed where a 20 pC gate closes. The channel runs
* with the sequencer's RTL have trtol 1, which XSPICE sets, and so do these.
.option trtol=1
.save v(OUT) v(gate_n)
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
stop when time > 1u
tran 2n 26.1u 0 10n
delete all
let template = @i.xshape.ipulse[pwl]
let template_length = length(template)
let index = 1
foreach charge 0.2p 0.5p 1p 2p 5p 10p 20p
  let start = 1.6u + (index - 1) * 3.5u
  let wave = template
  let k = 0
  while k < template_length - 2
    let wave[k] = template[k + 2] - template[2] + start
    let wave[k + 1] = template[k + 3] * $charge / 1p
    let k = k + 2
  end
  let wave[template_length - 2] = 1
  let wave[template_length - 1] = 0
  set slot = xq$&index
  alter @v.{$slot}.vshape[pwl] = wave
  let index = index + 1
end

* EVENTS
* The run pauses where the gate opens and where it closes, and the sequencer's edges that follow are set
* then. An altered scheduled level reads its first vertex at the next breakpoint. While the gate opens
* the pulse's own vertices are such breakpoints, and after it closes a stop 1 ns on makes one, since
* ngspice sets a breakpoint for each stop at a later time given during a run. Stops at a time use '>',
* because a stop with '=' was passed by where no time point fell exactly on it.
let readings = 0 * vector(7)
let hits = 0 * vector(7)
let index = 0
foreach start 1.6u 5.1u 8.6u 12.1u 15.6u 19.1u 22.6u
  let strobe_edge = floor(($start + 1u + strobe_delay - clock_first) / clock_period) + 1
  let strobe_sync = clock_first + strobe_edge * clock_period
  stop when time > $start when v(gate_n) < $&half_vddd
  stop when time > $&strobe_sync
  resume
  delete all
  let opened = -1
  let gate_low = 2
  meas tran gate_low min v(gate_n) from=$start
  if gate_low < half_vddd
    meas tran opened when v(gate_n)=$&half_vddd fall=1 td=$start
  end
  if opened < $start
    echo "Error: no gate opened for the event at $start"
    break
  end
  let open_edge = floor((opened + gate_n_delay - clock_first) / clock_period) + 1
  if open_edge > strobe_edge
    echo "Error: the strobe of the event at $start found no synchronised gate"
    break
  end

  * ARM, KEEP AND SAMPLE
  let wave = 0 * vector(4)
  let rise = clock_first + (open_edge + 2) * clock_period + arm_rise
  let wave[0] = rise
  let wave[1] = 0
  let wave[2] = rise + arm_rise_ramp
  let wave[3] = logic_high
  alter @i.xarm.ilevel[pwl] = wave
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

  * GATE CLOSES
  let settled = opened + 10n
  stop when time > $&settled when v(gate_n) > $&half_vddd
  resume
  delete all
  let closed = -1
  meas tran closed when v(gate_n)=$&half_vddd rise=1 td=$&opened
  let close_edge = floor((closed + gate_n_delay - clock_first) / clock_period) + 1
  if closed < opened or close_edge <= strobe_edge or close_edge + 2 < open_edge + 33
    echo "Error: the gate of the event at $start closed before its hold was scheduled"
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
  let readings[index] = $start + 1.69u
  let index = index + 1
end
if time[length(time) - 1] < 26.09u
  resume
end

* ONSETS
* Each event must be resolved at its onset by its PWL's 0.25 ns vertices.
let points = length(time)
let later = time[1, points - 1]
let earlier = time[0, points - 2]
let gaps = later - earlier
foreach start 1.6u 5.1u 8.6u 12.1u 15.6u 19.1u 22.6u
  let onset_end = $start + 23n
  let inside = (earlier ge $start) and (later le onset_end)
  let widest = vecmax(gaps * inside)
  if widest > 0.26n or widest <= 0
    echo "Error: the onset of the event at $start is not resolved, with steps of up to $&widest s"
  end
end

* HELD VALUES
* HIT is the bench's: it rises where the sequencer would raise it, and must do so before the reading.
let held = 0 * vector(7)
let index = 0
foreach start 1.6u 5.1u 8.6u 12.1u 15.6u 19.1u 22.6u
  let value = -1
  let reading = readings[index]
  meas tran value find v(OUT) at=$&reading
  if reading <= hits[index] or value < 0
    echo "Error: the event at $start was not flagged or not read"
  end
  let held[index] = value
  let index = index + 1
end
setplot new
compose charge values 0.2e-12 0.5e-12 1e-12 2e-12 5e-12 10e-12 20e-12
let held = tran1.held
setscale charge
wrdata inl_points.txt held
.endc
.end
