Apugate linearity over seven charges from 0.2 to 20 pC
.param vdd=3.3 vddd=1.2 threshold=7m step_scale=1
.csparam half_vddd={vddd/2}
.include core_bench.spice

* The steps that the driven benches share are sourced by the project's path, which signoff writes for
* $ROOT, since signoff copies no sourced file into its run folder.

vvth vth_board 0 {1.2 - threshold}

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
* the gate has been open for 32, and KEEP 2 cycles after SAMPLE. CLEAR returns the sequencer to IDLE
* long before the next strobe. The bench raises no HIT. Each event must open a gate on GATE_N and be held
* by SAMPLE's fall before its reading, and the INL row judges the held values (benches/measure.py).

* With ngspice's default trtol of 7 the time step collapsed where a 20 pC gate closes. The channel runs
* with the sequencer's RTL have trtol 1, which XSPICE sets, and so do these.
.option trtol=1

* At reltol 1e-4 the bench held 20 pC about 80 uV below a run at 1e-5, which is 0.003% FS of INL, and
* halving the step alone moved nothing. It therefore runs at 1e-5, with a 5 ns step cap, since at 1e-5
* and 10 ns the time step collapsed at SAMPLE's fall at slow_cold. At 1e-5 the operating point at
* slow_cold needs more than the default 100 iterations, and without them the run went on from a
* transient operating point with the bias unstarted. A record runs the deck at a finer step with
* step_scale below 1 (benches/records.toml).
.option reltol=1e-5 itl1=1000
.csparam step={1n*step_scale}
.csparam max_step={5n*step_scale}
.save v(OUT) v(gate_n) v(sample)
.control
* SEQUENCER EDGES
source $ROOT/benches/edge_slots.spice

* EVENTS
* Each event goes through two phases: 1 waiting for its gate to open, and 2 for it to close. Phase 5 runs
* to the end. Stops at a time use '>', because a stop with '=' was passed by where no time point fell
* exactly on it.
compose starts values 1.6u 5.1u 8.6u 12.1u 15.6u 19.1u 22.6u
compose charges values 0.2p 0.5p 1p 2p 5p 10p 20p
let count = 7
let failed = 0
let index = 0
let phase = 1
let run_end = 26.1u
let template = @v.xshape.vshape[pwl]
let template_length = length(template)
while index < count
  let place_start = starts[index]
  let place_charge = charges[index]
  let number = index + 1
  set slot = xq$&number
  source $ROOT/benches/place_pulse.spice
  let index = index + 1
end

* FIRST TRACK
let edge_cycles[2] = 4
let edge_cycles[3] = 44
stop when time > 50n
tran $&step 26.1u 0 $&max_step
delete all
let now = time[length(time) - 1]
let index = 0
let start = starts[0]
let strobe_edge = floor((start + 1u + strobe_delay - clock_first) / clock_period) + 1
let watch_end = clock_first + strobe_edge * clock_period
while phase < 6 and failed = 0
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
  resume
  delete all
  let now = time[length(time) - 1]
  if now > pause
    * EDGES DUE
    source $ROOT/benches/edges_due.spice
    stop when time > $&between when time < 0
  else
    let handled = phase

    * GATE OPENS
    if handled = 1
      let strobe_wanted = 1
      source $ROOT/benches/gate_opens.spice
      if opened < start
        echo "Error: no gate opened for event $&index"
        let failed = 1
        break
      end
      if strobed = 0
        echo "Error: the strobe of event $&index found no synchronised gate"
        let failed = 1
        break
      end
      let phase = 2
    end

    * GATE CLOSES
    if handled = 2
      source $ROOT/benches/gate_closes.spice
      if failed = 1
        break
      end
      let index = index + 1
      let phase = 5
      if index < count
        let start = starts[index]
        let strobe_edge = floor((start + 1u + strobe_delay - clock_first) / clock_period) + 1
        let watch_end = clock_first + strobe_edge * clock_period
        let phase = 1
      end
    end

    if handled = 5
      let phase = 6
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
set onset_pulses = ( xq1 xq2 xq3 xq4 xq5 xq6 xq7 )
source $ROOT/benches/onset_check.spice

* HELD VALUES
* SAMPLE must have fallen after each event, early enough that HIT would rise before the reading.
let held = 0 * vector(count)
let index = 0
while index < count
  let start = starts[index]
  let reading = start + 1.69u
  let value = -1
  let drop = -1
  meas tran value find v(OUT) at=$&reading
  meas tran drop when v(sample)=$&half_vddd fall=1 td=$&start
  if drop < start or reading < drop + 6 * clock_period or value < 0
    echo "Error: event $&index was not held before its reading"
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
