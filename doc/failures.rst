Design failures
===============

Each entry is a failure met while designing, with its cause and the fix now in the design.

Sequencer
---------

- **Pedestal trigger inside the hold-off.** The sequencer's case bench (now tests/sequencer_tb.sv)
  saw READ_TRIG 55 ns after the synchronised gate fell, while ARM still held the integrator out of
  reset. The count of cycles with the gate low was reset only on the falling edge, so in the cycle of
  that edge it still held its saturated value from before the gate. The counts of cycles with the
  gate high and with it low are now cleared by the gate's level.
- **Empty hold capacitor at the first event.** The first channel_gain run held its first 2 pC event
  48 mV low. The hold capacitor came up at 0 V, and 200 ns of tracking could not bring it and the
  NMOS-input buffer up to 1.3 V through 5 kOhm. After reset the sequencer now tracks the reset level once
  for 40 cycles, and the first event reads as every later one.

Comparator
----------

- **Slow first cut.** The first comparator took 7.6 to 9.9 ns at one photoelectron against its 6 ns
  budget. The first stage now has rppd loads for a gain of 10, which lets the second stage be a small,
  fast PMOS pair.
- **No output clamp.** Without a clamp the second stage swung rail to rail and the comparator took
  14.6 ns. A shorted inverter now holds the second stage's output within about 0.2 V of the trip point
  of the following inverter, which is its replica.
- **Headroom at fast_hot.** The second stage lost headroom at fast_hot, which gave 17.9 mV of systematic
  offset, and it failed again with IBIAS 20% low. Its pair's bulk moved from the tail to VDD, which
  fixed both.

Monostable
----------

- **Differentiator below ground.** The differentiator node swung to -2.1 V on CMP's falling edge. A
  clamp now holds it at -1.4 V.
- **Gate glitch at power-up.** GATE glitched to 1 V during a fast supply ramp. A 20 fF capacitor on the
  latch holds it low.
- **Mismatch of the timers.** The gate length varied by 1.8% sigma and the hold-off by 5% before the
  mirrors and the hold-off's current sink were resized. They now vary by 0.8% and about 1.2%.
- **Pedestal dropped inside the hold-off.** With VDD at 3.6 V, at -20 C and with wcs passives, a
  pedestal asked for during a gate was dropped in 6 of 12 mismatch samples at ff and 2 of 12 at tt
  (pedestal_trigger). The hold-off then ran C3 down from VDD with a tenth of the bias current, so it grew
  with the supply, the cold and the wcs rppd and cap_cmim, to 932 to 1026 ns at ff, past READ_TRIG 975 ns
  after RESET_N's fall. A first fix sank half of IDIS from C3 through two units of MN1 in series, which
  held the hold-off at 545 to 555 ns there, but the sink's swing from triode to saturation at every
  gate's opening lifted IDIS by 90 mV for about 200 ns and cut the gate by 1.3%, from 1.794 to 1.766 us
  at fast_hot. Those two units now feed a PMOS mirror and an NMOS mirror, whose last device sinks from C3,
  so C3's swing stays off IDIS. The gate is back to 1.794 us, and the hold-off is 467 to 566 ns at every
  corner and crossing with a margin of at least 392 ns to READ_TRIG over 120 samples at ff.
- **Time step at the end of the hold-off.** With the new sink, runs with a 4 ns step cap stopped with a
  collapsed time step as the monostable's enable rose in 5 of 120 mismatch samples of pedestal_trigger
  at ff_cold_high and 1 of 120 of gate_length at tt, against none of 120 each with the old sink. Any
  change of a device or an option moved the failure to other samples, and we have not found its cause.
  pedestal_trigger runs with a 1 ns cap, at which 240 samples at ff_cold_high and tt_cold_high all ran.
  gate_length keeps its 4 ns, and its nominal runs and its 40 samples at fast_hot all run.

Integrator
----------

- **Dead first stage.** A drain of the second input transistor was wired to the wrong net, which left the
  first stage with no output. The schematic was corrected.
- **Mirror in triode.** The first stage's cascode mirror sat in triode until its bias diode was made
  longer.
- **Offset.** The offset sigma was 0.78 mV against the 0.8 mV budget, with no margin, until the input pair
  and the mirror were made larger. It is now 0.52 mV over 30 seeds.
- **Ramp at fast_hot.** With the gate open and no charge, INT ramped by -2.9 mV/us at fast_hot
  (integrator_ramp), so events strobed at 0.1 and 1.5 us would have been held 4 mV apart. The cause was
  a systematic offset of -0.95 mV. The output driver M13 (160/0.8 um) held the first stage's output
  0.4 V below the mirror's diode, and the pair's drains then differed by as much. M13 is now 40/0.8 um,
  which brings its gate to within about 0.1 V of the mirror's, and the ramp is -0.51 mV/us at fast_hot.

Layout
------

- **Empty GDS from a stale cell.** A run of layout/monostable.tcl wrote a GDS with no devices, because
  an earlier run had left monostable.mag in Magic's folder and load read it with references to generator
  cells that no longer existed. The script now deletes the top cell's .mag before it loads it.
- **Kit via helpers drew nothing.** The kit's via procedures read the box in internal units and drew
  nothing when it was set in microns, so LVS found the MIM plates open. The scripts paint the via layers
  themselves.
- **Rule faults met while drawing.** The kit deck reported Metal1 notches at via pads beside gate contacts
  (M1.b), a TopMetal1 enclosure of 0.32 um where 0.42 um is needed (TV1.d), via pads under the minimum
  metal area (M2.d to M4.d), and n-wells 0.24 um around HV n-taps where 0.62 um is needed (NW.e1). Each was
  mended in the script.
- **Open NOR source.** The Metal1 from a PMOS source to VDD in the comparator started 0.07 um past the end
  of its stripe, and LVS found the source open. The strap now starts inside the stripe.
- **IBIAS beside OUT.** The comparator's IBIAS track ran 0.25 um from OUT on Metal3, with 2.4 fF between
  them, enough to kick the bias mirror on every output edge. It now leaves 2.2 um lower, for 0.64 fF.
- **Gate buses of fixed length.** The comparator's gate buses first ended at fixed fingers, so swapping
  the finger lists left fingers floating. Each bus now ends at the last finger in its list, and a swapped
  list is a clean crossing that LVS refuses.

Sample-and-hold
---------------

- **Slow tracking.** The first 2 um switches could not follow a rising 1 V step at slow_cold (17 mV short
  after 200 ns). The switches were widened to 8 um (NMOS) and 16 um (PMOS) on the outer side.
- **Leaking hold node.** With the PMOS switches' n-well at VDD the hold node leaked 21 pA at 85 C. With the
  well on the T-switch's middle node instead, its junction was forward-biased and the pedestal step
  reached 13 mV. The inner switch and its dummy now have their well on OUT, which removes both.
- **Pedestal from the outer switch.** The outer switch dumped its charge through the inner one until the
  switch timing was staggered, so the inner switch now opens first.

Bias
----

- **Mismatch.** The first, smaller core gave 3.5% sigma of output current, dominated by the NMOS mirror.
  The core devices were enlarged, for 1.7%.
- **Start-up overshoot.** With a 1/1 um kick device the outputs overshot to five times their value after a
  1 us ramp. A 1/4 um device keeps the peak near 1.8 times, with the same settling time.
- **False slow settling.** A run at ss and 85 C without gear integration alternated the current by 6%
  between time points and read 60 us of settling. With gear integration it settles in 0.87 us, and the
  bench now takes the final value as the mean of the last 10 us.

Level shifters
--------------

- **Slow level_up.** With 1 um loads and 6 um pull-downs, Y fell in 3.5 ns at slow_cold. Loads of 0.5 um
  and pull-downs of 10 um give 2.05 ns.
- **Glitch at power-up.** Y rose to 2.7 V during a 1 us VDD ramp with VDDD at 0, because the VDDD-good
  detector's weak pull-up was too slow. A 54 fF cap_cmim from VDD to the detector node holds it.

Benches
-------

- **Noise weighting undersampled.** The window's weighting 4 sin^2(pi f T) ripples with a period of
  1/T in frequency, and the noise bench's 20 points a decade step over that ripple above about 1 MHz.
  On white noise the trapezoid sum then read 10% low, and the channel's noise 0.0022 pC instead of
  0.0027 pC. Where the points lie further apart than an eighth of that period, the weighting's mean of
  2 now stands in, and a test on a logarithmic sweep of white noise holds it to 3%.

- **Latch set at the operating point.** The timing bench at slow_cold and 85 C saw no gate open on any
  pulse. The operating point had found the monostable's latch half set, and the gate then latched high
  before the pulse came. The latch is bistable, so the operating point alone cannot choose its state.
  The benches now start it reset with an initial condition, as a supply ramp brings it up.
- **Floating hold node at the operating point.** With the hold idle, some mismatch samples of the offset
  bench found no operating point. The hold node's DC level rests on switch leakage alone, and the buffer
  closes a loop through that leakage. The benches that use no sequencer now keep the hold tracking.
- **Singular divider node.** The timing bench at tt and -20 C found a singular matrix inside a divider
  resistor at the operating point. A shunt of 1 POhm from every node to ground (rshunt) cleared it.
- **Collapsed time step on a slow ramp.** One mismatch sample of the offset bench stopped with a time step
  of 6e-21 s while the threshold ramped through IN at 2 mV/us, and later, with the drawn comparator, one
  stopped at 10 mV/us. In both the comparator's inverters were switching. At a 2 ns step one Newton
  iterate across that edge left the range of the Verilog-A transistor models and became NaN, and ngspice
  retried every smaller step from that iterate until the step collapsed. The cause is the simulator, not
  the circuit: a 1 POhm resistor on one node decides whether it happens. The bench sets trtol=1, which
  shortens the step on the edge, and all 40 samples pass at 2 and 10 mV/us with the default current
  tolerance. Which model gives the first NaN was not found. The same collapse stopped channel_gain twice
  at the onset of an event, with the drawn core, while the channel ran with trtol 7 for speed. Any small
  change let that run through, so the channel benches now keep the trtol of 1 that ngspice sets where
  XSPICE devices sit, at 25% more time.
- **Sequencer lost on a second transient.** The first pile-up bench timed the re-arm in one transient and
  ran its cases in a second one after a reset. Icarus under d_cosim cannot be restarted, so the second
  transient ran with no sequencer. The bench now runs one transient, pauses it at each re-arm, sets the
  next event's start with alter, and resumes.
- **Held values set by the clock's time steps.** The channel benches held 20 pC 1.4 mV higher, and
  read the gain 0.07 mV/pC higher, than the same deck with a 0.2 ns step cap. The charge lost before
  the gate opens is decided in the event's first nanoseconds, and the PMT pulse was a B-source, which
  gives the solver no breakpoint, so the step there was whatever the clock's edges had left it. The
  pulse is now a PWL with a vertex every 0.25 ns over its first 23 ns (benches/pmt_pulse.spice), and
  the held values agree with the capped run within 0.12 mV. A pulse source with a pulse count, tried
  first as a pacing source, did not put a breakpoint at each of its corners in ngspice 45.
- **Channel runs too slow for CI.** A channel run took 5400 time points per simulated microsecond at an
  average step of 0.18 ns, and CI on a slower machine passed signoff's 30 minutes on one run. Each
  clock edge's breakpoints cut the step to picoseconds, the 50 ps tail of the clock pad's 1 pF held it
  there, and the XSPICE devices held trtol at 1. The clock driver now has no pad capacitor, and the
  benches whose rows do not judge the logic drive the logic nets from bench sources, with no clock and
  no XSPICE device in the run.
- **Time reversal under a smooth clock.** hold_droop voided itself at tt with a time reversal error
  from the Icarus shim at the event's onset. Its clock was a B-source, which gives the solver no
  breakpoints, so the analog step crossed clock edges that Icarus had already passed. The clock is now
  two bursts of a pulse source with a pulse count, whose edges are breakpoints.
- **Pulse vertices lost.** A driven deck held a lone 2 pC 0.3 mV high and 20 pC 3.1 mV high, with the
  onset taken at 1.8 ns steps. ngspice moves a PWL current source to its next vertex only when a time
  point lands on the last one, and the chain broke partway through some pulses. The driven benches play
  each event through a PWL voltage source and a transconductance, and check that every onset was taken
  at 0.25 ns. channel_gain checks that each of its pulses' onset vertices is a time point.
- **A stop at a time passed by.** A driven deck's `stop when time = t` was passed where no time point
  fell on t, the run went to its end and restarted on resume. The benches stop past a time instead.
- **Collapsed step where a large gate closes.** With the default trtol the driven inl bench's time step
  collapsed where the 20 pC gate closed at tt. The driven benches set trtol=1, as XSPICE sets it in the
  benches with the sequencer. Their step also collapsed at SAMPLE's fall, where the control block had
  altered a PWL level far ahead of its edge, once the sequencer's edges moved by 4 to 7 ps with the new
  routed design. The driven benches now pause 3 ns ahead of each edge and set it then, drive the logic
  nets with no pad, and ran clean with the present edges at the three corners.
- **Measured value named after a node.** A measured value called hit replaced the vector of v(HIT), and
  the later measurements of HIT failed. Measured values now take names that no saved node has.
- **Ramp ends off their time points.** The first check that each KEEP, SAMPLE and ARM ramp starts and
  ends on a time point, within 1 fs, voided inl at slow_cold and fast_hot with ends 0.35 to 0.49 ps off.
  ngspice merges a breakpoint that comes within 5e-5 of the largest step of another, 0.5 ps at a 10 ns
  step, which happened where the KEEP and SAMPLE ramps start 11 ps apart. The check allows 0.5 ps, and a
  copy of the bench without the breakpoints still failed it with ends 2 to 24 ps off.
- **Onset vertices merged with a pause.** The onset check of the RTL benches, sourced by the driven
  benches, found one or two of an event's 93 vertices 0.498 ps from the nearest time point in inl,
  pileup and holdoff_2pc at tt, where a pause of the control block fell beside them. Such a vertex is
  resolved as well as one on its point, so the check allows the same 0.5 ps as the ramps. A vertex
  that is stepped over lies 0.25 ns from a point and still fails it.
- **Logic levels lost to the board sources.** Once benches/core_bench.spice drove KEEP, SAMPLE and ARM
  on its scheduled levels, timing and noise still set the board sources, which no longer reached the
  nets. SAMPLE sat low, and timing's operating point at tt and -20 C failed. Both now set the scheduled
  levels, and timing sets SAMPLE again after each reset, since reset rebuilds the circuit and drops an
  alter.
- **A stop in a sourced file.** Once the pause before each edge was sourced from a shared file, every
  driven bench ran past its first edge and failed its ramp check, because a stop set in a sourced file
  does not take effect. The stop at the pause, and the one between the pause and the edges, now stay
  in each deck. The second had already been sourced without effect, and the held values were the same
  to the last printed digit with it in the deck.
- **A failed measurement voided the hold-off run.** The first count of taken cases found SAMPLE's fall
  after each case with a meas, and where a case had none, as with the planted lost hit, the failed meas
  voided the whole run. The hold-off and pile-up benches find the falls on the saved time points.
- **Lost hits passed the hold-off rows.** With VTH moved to 1.0 V after the lone event, so that no 2 pC
  hit could open a gate, every row of holdoff_2pc passed, because the bench's own decision made the
  taken figure and scaled each held difference. A case now counts as taken only where its gate opened
  on GATE_N and the integrator held at least half the lone hit's step, and the cases that must be taken
  have rows. We keep the planted case as tests/cases/holdoff_lost_hit.patch. Applied to a copy and run at
  tt outside CI, every case reads not taken and 0 mV, and the rows holdoff_2pc_plus5ns_taken and
  holdoff_2pc_plus100ns_taken fail.
- **INL from a sequencer clocked twice.** inl at slow_cold read 0.0321% FS while it ran the sequencer's
  RTL. SAMPLE fell one cycle early on most events and two cycles early on the 20 pC event, so the hold
  tracked the 0.45 V step to 20 pC for 6 cycles instead of 8 and held it 0.69 mV low. This fits the
  clock bridge's X band, through which the registers were clocked twice. One run at slow_cold for each
  change showed that the PWL pulse and the 2 ns step cap moved the figure by less than 0.008% FS, and
  the logic from the bench moved it to 0.0050%.
- **INL limited by reltol.** At reltol 1e-4 inl held 20 pC about 80 uV below a run at 1e-5, 0.003% FS,
  while halving the step alone moved nothing. At 1e-5 and a 10 ns step cap the time step collapsed at
  SAMPLE's fall at slow_cold, and the operating point there needed more than the default 100
  iterations. Without them ngspice went on from a transient operating point with the bias unstarted,
  and no gate opened. inl now runs at reltol 1e-5 with a 5 ns cap and itl1=1000. Setting reltol in the
  control block while the run was paused left the run at 1e-4.

Sequencer bridges and model
---------------------------

- **Sequencer outputs 1 ns late.** d_cosim adds 1 ns to every output unless its delay is given, and
  the channel's sequencer gave none, so every output of the sequencer switched 1 ns later than the hand
  bridges meant. With 1 ps given, the analog solver's rejected steps reached Icarus after it had moved
  on, and the co-simulation printed time reversal errors at each edge of the gate, which void a run.
  The channel now gives 300 ps, which ran clean in channel_gain at tt and pileup at fast_hot.
- **Bridges typed in from Liberty.** The first bridges left out the clock tree's 263 ps and the output
  buffers that the flow inserts, assumed sg13g2_dfrbp_1 where synthesis uses sg13g2_dfrbpq_1, and started
  each ramp at the delay instead of crossing half of VDDD there, 170 ps off in all. flow/edges.py now
  writes them from the routed design.
- **Integrator gain read under common mode.** The first block deck for the model's A_0 closed INT's DC
  loop through the divider into IN, as the noise bench does. Below about 10 Hz that servo held INT, so
  the pair saw 20 uV of difference under 1 V of common mode, and the finite common-mode rejection read as
  a gain of 2.5e5 at 0.01 Hz against a flat 8.8e4. The deck now closes the loop from INT to SUM through
  100 MOhm and 10 F, which holds SUM at AC ground.
- **A bench voided by the pulse's new form.** Once the PMT pulse became a PWL voltage, channel_gain
  still altered the PWL current source that the pulse no longer had, and every run voided itself. It
  now moves the placed pulse's voltage PWL.
- **A moved pulse lost its onset.** A PWL voltage source asks for its next vertex only once the run
  passes the one it last asked for, so channel_gain's second hit, which started at 100 us and was moved
  by alter, lost all 93 onset vertices in a scratch deck. The hit is now a PWL that repeats from 5 ns
  and asks for a point at each corner of the clock until it is placed, where the clock has points
  anyway. The moved PWL ends at 1 s, since its repeat otherwise played the pulse again 1.1 us later.
- **ARM a cycle early after every gate.** Every event starts on the clock's grid, so its vertex 5.5 ns
  after the start was a time point at the clock's mid-ramp, inside the clock bridge's 20 mV band. The
  bridge read X, and Icarus clocked every register twice, so ARM rose one cycle before the edge that the
  driven benches give it. The clock's bridge now has one threshold at half of VDDD, and channel_gain
  fails unless ARM rises within half a cycle of that edge.
- **Channel run measured twice.** Once model/channel_run.sp had a control block, ngspice ran its .meas
  lines again at the end of the batch, where the measurements of parameters printed failed. The
  measurements now sit in the control block.
- **Droop lost in six digits.** meas keeps six significant digits, so a held 1.197974 V read as zero
  droop over 40 us in the model's hold deck. The deck now measures OUT less its held level.

Gate reference
--------------

- **RMONO cut from the follower in the first layout.** The gate reference's RMONO track started at
  MO2's gate, right of MF, so MF's source pad stood alone on Metal3. LVS found MF's source off RMONO and
  KLayout found the lone pad under the minimum Metal3 area. The track now starts at MF's source.
- **VREF split at the divider.** The VREF track stopped at MO1's gate, 0.19 um short of the pad of the
  divider's tap on its left, which LVS read as two nets and KLayout as a Metal3 notch. The track now
  spans both.

Tile
----

- **Time step collapsed on AVSS.** The first crosstalk run stopped at the first edge of SAMPLE, 106 ns
  into the run at tt, with a time step of 1e-20 s and trouble on AVSS, and a run with a shorter end
  passed the same edge. The bench then drove each logic net from a B-source whose high level followed
  VDDD and whose low level followed DVSS. The logic nets are now a linear source on DVSS, and the run
  passes that edge with either end.
- **A stalled run repeated itself.** After that collapse the control block resumed the run over 2000
  times without moving on. The crosstalk bench now fails where a resume ends where it began.
- **Clock charge passed over.** The sequencers' clock charge was first a pulse source, 0.3 ns triangles
  every 12.5 ns, and the run took 10 ns steps straight across them once it had paused, so the charge
  reached the supplies only where a step happened to land in a triangle. The triangles are now a PWL
  voltage source driving a transconductance.
- **Logic supply that never settled.** With a triangle at every clock edge, VDDD and DVSS rang on their
  bond wires and 88 pF at about 380 MHz without pause, and a 60 ns run took about 33 time points a
  nanosecond. At the tile's 25 ms a point that is about 800 CPU seconds a microsecond. A lone RLC deck of that
  supply still took 7000 to 23000 points a microsecond with damping added. The bench now plays the clock
  charge edge by edge in windows around each case's onset and each fall of SAMPLE, and as its mean
  current elsewhere.
- **VCM rang with the ground.** In a 140 ns run at tt, the three channels' first SAMPLE edge moved AVSS by
  23 mV and VCM by 19 mV peak to peak, with VCM held only by its bond wire. The integrators take VCM
  as their reference, so a hold that closes during that ringing keeps part of it. Each channel now
  decouples VCM to its own AVSS with 15 pF.
- **A gate's fall looked for past it.** The first whole crosstalk run at tt stopped at 8.2 us, where it
  could not read the fall of B's GATE_N. A time substituted into a command keeps six digits, and the
  fall lay within the rounding of the time that the search started from. The search now starts 1 ns
  earlier.
- **No OUT in the waves.** ngspice names each column as the deck spells its node, and the crosstalk
  measurement looked for OUT in lower case only, so it found none in its first whole run. It now reads
  the names in lower case, and its tests write OUT as ngspice does.
- **INT read as the hold opened.** The hold switch kicks INT by 3 to 10 mV as SAMPLE falls, so INT read
  at that fall stood up to 11 mV from the held OUT at tt, against 1.7 mV when read 5 ns earlier. The
  crosstalk measurement now reads INT 5 ns before SAMPLE falls.
- **Operating point at slow_cold.** A short crosstalk run at slow_cold found no operating point, after
  gmin and source stepping had failed, and went on from a transient one. A run before it had passed
  with the clock's mean current twice its value, so the tile's operating point there stands close to
  failing. The tile benches allow 1000 iterations, with which gmin stepping completes.
- **Clock charge doubled between windows.** The mean current that stands in for the clock's triangles
  between windows was first their peak times their width over half a period, twice the triangles'
  charge. Runs before the fix drew 0.71 mA instead of 0.35 mA there.
- **No crosstalk run at slow_cold.** Three runs at slow_cold did not reach the first event at 1.2 us. The
  first, with the clock's mean current doubled, was stopped at 1.1 us after 8.3 CPU-minutes, and the
  second before 1.2 us after 13.4 CPU-minutes. A third of 0.3 us took 380 CPU seconds for 1682 time
  points, 0.17 s a point against 0.025 s at tt, and ngspice reported Newton iterations without
  convergence 50 ns into it, so at -20 C the cost is in each point's iterations, not in the bond wires'
  ringing. The cause is not found, and the crosstalk rows stand at tt and fast_hot (signoff/pending).
- **AVSS on its bond wire alone.** Once the drawn monostables and gate reference were in, the tile power
  bench's time step collapsed on AVSS at the reset's edge at 50 ns at tt. The chip's ground had no
  capacitance to the board but through its bond wire. The tile benches now give the die 1.5 pF to the
  package's ground paddle, and the run passes.

Tile sequencer
--------------

- **No fan-in command in OpenROAD's timer.** The first supply run of flow/edges.py stopped at
  ``all_fanin``, which the timer in OpenROAD does not have. The register behind each output is now found
  with ``get_fanin -startpoints_only -only_cells``, and edges.py fails unless it is exactly one register.
