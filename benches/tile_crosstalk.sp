Apugate tile crosstalk from 20 pC on channel A to 2 pC events on B and C
.param vdd=3.3 vddd=1.2 threshold=7m
.csparam half_vddd={vddd/2}
.include tile_bench.spice

* The steps that the driven benches share are sourced by the project's path, which signoff writes for
* $ROOT, since signoff copies no sourced file into its run folder.

* EVENTS
* Three cases 3.5 us apart, each strobed 1.0 us after its events and read 1.69 us after them: 20 pC on A
* with B and C silent, then 20 pC on A with 2 pC on B and C at the same time, then 2 pC on B and C alone.
* The spacing covers the longest gate, ARM and the monostable's hold-off, so every channel is idle when
* a case starts. Each event is the board's pulse shape, read from an instance that starts after the
* run, scaled to its charge and placed by the control block.
xshape shape_sink pmt_pulse charge=1p start=1
rshape_sink shape_sink 0 1
xlarge_1 anode_a placed_pulse
xlarge_2 anode_a placed_pulse
xsmall_b2 anode_b placed_pulse
xsmall_c2 anode_c placed_pulse
xsmall_b3 anode_b placed_pulse
xsmall_c3 anode_c placed_pulse

* SEQUENCER OUTPUTS
* The control block switches each channel's KEEP, SAMPLE and ARM where rtl/sequencer.sv switches them,
* with no clock in the run. RST_N rises at 50 ns, and the first track holds SAMPLE high from the fourth
* clock edge to the 44th. GATE_N reaches two synchronising flops, so the synchronised gate rises at the
* second edge after GATE_N falls and falls at the second after it rises, and ARM rises one edge later
* and falls two edges later. STROBE takes two flops and an edge detect, so a strobe is taken at the third
* edge after it by every channel whose synchronised gate is high there. The three sequencers share the
* strobe, and no channel is busy when a strobe comes, since CLEAR follows each hold long before the
* next case. KEEP and SAMPLE rise at that edge, SAMPLE falls 8 cycles later once the gate has been open
* for 32, and KEEP 2 cycles after SAMPLE.

* FIGURES
* benches/tile_measure.py judges what the circuit did from the saved waves: the gates that opened on
* GATE_N of a channel with no charge, the held difference of B and C between the second and the third
* case, and the cases taken, where a gate opened, the integrator held its charge when SAMPLE fell and
* OUT kept it.

* With ngspice's default trtol of 7 the time step collapsed where a 20 pC gate closes in the channel's
* driven benches, which set trtol 1 as XSPICE does, and so does this one. The operating point of the
* tile at slow_cold failed with the default 100 iterations and passed with 1000.
.option trtol=1 itl1=1000
.save v(gate_n_a) v(gate_n_b) v(gate_n_c) v(sample_a) v(sample_b) v(sample_c)
+ v(xtile.xcore_a.int) v(xtile.xcore_b.int) v(xtile.xcore_c.int) v(OUT_A) v(OUT_B) v(OUT_C)
.control
* SEQUENCER EDGES
source $ROOT/benches/tile_edge_slots.spice

* CASES
compose starts values 1.2u 4.7u 8.2u
compose charges_a values 20p 20p 0
compose charges_b values 0 2p 2p
compose charges_c values 0 2p 2p
let case_count = 3
let reading_delay = 1.69u
let strobe_edges = floor((starts + 1u + strobe_delay - clock_first) / clock_period) + 1
let run_end = starts[case_count - 1] + reading_delay + 10n

* PLACE THE EVENTS
let template = @v.xshape.vshape[pwl]
let template_length = length(template)
let place_start = starts[0]
let place_charge = charges_a[0]
set slot = xlarge_1
source $ROOT/benches/place_pulse.spice
let place_start = starts[1]
set slot = xlarge_2
source $ROOT/benches/place_pulse.spice
let place_charge = charges_b[1]
set slot = xsmall_b2
source $ROOT/benches/place_pulse.spice
let place_charge = charges_c[1]
set slot = xsmall_c2
source $ROOT/benches/place_pulse.spice
let place_start = starts[2]
let place_charge = charges_b[2]
set slot = xsmall_b3
source $ROOT/benches/place_pulse.spice
let place_charge = charges_c[2]
set slot = xsmall_c3
source $ROOT/benches/place_pulse.spice

* CLOCK CHARGE
* Its windows cover each case's onset, where a comparator decides and the charge before the gate is lost,
* and the fall of SAMPLE that ends each hold, 10 clock edges after the strobe is taken. Each opens 20 ns
* or more ahead, about five periods of the logic supply's ringing, so that the ringing has built up.
let drops = clock_first + (strobe_edges + 10) * clock_period + sample_fall
let window_starts = 0 * vector(2 * case_count)
let window_ends = 0 * vector(2 * case_count)
let index = 0
while index < case_count
  let window_starts[2 * index] = starts[index] - 20n
  let window_ends[2 * index] = starts[index] + 40n
  let window_starts[2 * index + 1] = drops[index] - 25n
  let window_ends[2 * index + 1] = drops[index] + 15n
  let index = index + 1
end
source $ROOT/benches/tile_clock_charge.spice

* FIRST TRACK
let channel = 0
while channel < 3
  let edge_cycles[6 * channel + 2] = 4
  let edge_cycles[6 * channel + 3] = 44
  let channel = channel + 1
end
let gate_open = 0 * vector(3)
let open_edges = 0 * vector(3)
let settled_at = 0 * vector(3)
let hold_edges = 0 * vector(3) - 1
let failed = 0
stop when time > 50n
tran 2n $&run_end 0 10n
delete all
let now = time[length(time) - 1]
let since = now
while failed = 0 and now < run_end - 1n
  * NEXT EDGE
  source $ROOT/benches/next_pause.spice
  stop when time > $&pause
  stop when time > $&run_end

  * WATCHES
  * A stop set in a sourced file does not take effect, so each channel's watch is set here.
  if gate_open[0] = 0
    stop when v(gate_n_a) < $&half_vddd
  else
    stop when v(gate_n_a) > $&half_vddd
  end
  if gate_open[1] = 0
    stop when v(gate_n_b) < $&half_vddd
  else
    stop when v(gate_n_b) > $&half_vddd
  end
  if gate_open[2] = 0
    stop when v(gate_n_c) < $&half_vddd
  else
    stop when v(gate_n_c) > $&half_vddd
  end
  resume
  delete all
  let last = now
  let now = time[length(time) - 1]
  if now <= last
    echo "Error: the run made no progress past $&now s"
    let failed = 1
    break
  end

  * GATES
  source $ROOT/benches/tile_gates.spice
  let since = now

  * EDGES DUE
  if now > pause
    source $ROOT/benches/next_pause.spice
    source $ROOT/benches/tile_edges_due.spice
    stop when time > $&between when time < 0
  end
end
if now < run_end - 1n
  echo "Error: the run stopped at $&now s, before its end"
end

* RAMPS
* In the tile's runs ramp ends lay 0.56 and 0.61 ps from the nearest time point, where the bond wires'
* ringing crowded the points, so 1 ps is allowed, under 1% of the shortest ramp.
set ramp_tolerance = 1p
source $ROOT/benches/ramp_check.spice

* ONSETS
set onset_pulses = ( xlarge_1 xlarge_2 xsmall_b2 xsmall_c2 xsmall_b3 xsmall_c3 )
source $ROOT/benches/onset_check.spice

* WAVES
set wr_singlescale
set wr_vecnames
wrdata tile_waves.txt v(gate_n_a) v(gate_n_b) v(gate_n_c) v(sample_a) v(sample_b) v(sample_c) v(xtile.xcore_a.int) v(xtile.xcore_b.int) v(xtile.xcore_c.int) v(OUT_A) v(OUT_B) v(OUT_C)
setplot new
let readings = tran1.starts + tran1.reading_delay
let charge_a = tran1.charges_a
let charge_b = tran1.charges_b
let charge_c = tran1.charges_c
let logic_half = 0 * readings + tran1.half_vddd
let start = tran1.starts
setscale start
wrdata tile_cases.txt charge_a charge_b charge_c readings logic_half
.endc
.end
