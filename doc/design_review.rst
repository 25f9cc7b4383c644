Design review
=============

The plan was reviewed before design work started, and reviewed again later by reading the plan and the
specification. The table keeps each failing case, its severity, the fix taken in the design, and the run
or test that covers it. A case that no run covers yet says so, and its item is listed in signoff/pending.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - A strobe at the end of a short gate was accepted after reset had already shorted Cf, so a
       fraction of the charge was held and flagged valid.
     - The integrator stays out of reset while GATE, ARM or KEEP is high (RESET_N is their OR, and
       reset is its complement). ARM is the synchronised gate held one more cycle. The gate lasts
       at least 1.7 us at every corner.
     - channel_gain's event strobed at 1.5 us (row strobe_latency), and gate_length at every corner
       (row gate_length), over 40 fixed seeds at fast_hot (row gate_length_mismatch) and at the four
       crossings (doc/crossings.rst). tests/sequencer_tb.sv has the gate falling one cycle before,
       in and one cycle after the strobe's cycle (row sequencer_bench).
   * - 2
     - serious
     - The integrator's offset drives a current through the divider while the gate is open, so the
       output ramps and the threshold on IN moves by half the offset.
     - Offsets are sized by area (integrator 0.8 mV, comparator 1.1 mV). The offset row is measured
       on IN with the divider and the integrator connected. The strobe latency is fixed and the
       pedestal uses the same latency.
     - comparator_offset over 40 fixed seeds, integrator_ramp at every corner (row integrator_ramp)
       and over 40 fixed seeds at tt (row integrator_ramp_mismatch), and channel_gain's events strobed at
       0.1 and 1.5 us (row strobe_latency).
   * - 3
     - serious
     - In the integrating state nothing closes the amplifier's DC loop, so .noise linearises a
       saturated stage. A sharp band edge reads white noise low.
     - The noise bench closes a slow servo from INT to IN through 100 MOhm after a 1 Hz pole and fails
       unless INT is within 10 mV of 1.7 V. The output noise is weighted by the window from gate
       opening to hold.
     - noise (row noise, and the bench's own failure outside the window) and tests/test_measure.py
       for the weighting.
   * - 4
     - moderate
     - HIT rose with SAMPLE, while OUT was still settling into 15 pF.
     - HIT rises 4 cycles after KEEP falls.
     - channel_gain (row hit_settle) and tests/sequencer_tb.sv (row sequencer_bench).
   * - 5
     - moderate
     - The hold capacitor's previous result kicks the summing node when sampling starts.
     - A 5 kOhm rppd in series with the T-switch, and an integrator that sources 300 uA.
     - channel_gain's 2 pC event after 10 pC (row after_large).
   * - 6
     - moderate
     - Re-arming lifts IN by up to 16 mV for 100 ns, so a small hit just after is lost or clipped.
     - The monostable ignores comparator edges while RESET_N is high and for 500 ns after it falls.
     - pileup, a 20 pC event followed by 2 pC at 50, 300 and 600 ns after the re-arm, at every corner
       (rows pileup_50ns, pileup_300ns, pileup_600ns, and pileup_600ns_taken at tt and fast_hot).
   * - 7
     - moderate
     - With HIT set, the old event was read as the pedestal.
     - READ_REQ is served only while BUSY is low and the gate has been low long enough, and is dropped
       if no gate rises within 4 cycles of READ_TRIG.
     - tests/sequencer_tb.sv (request during a strobed event, row sequencer_bench).
   * - 8
     - moderate
     - With VDDD at 0 the level shifters keep random states.
     - level_up holds its outputs low while VDDD is below 0.7 V, and GATE reaches the sequencer
       inverted.
     - powerup, the channel from zero supplies with VDDD 20 us after VDD and no initial condition, at
       every corner (rows powerup_held and powerup_hit).
   * - 9
     - moderate
     - The droop bench would have simulated 220 us under a 40 MHz clock.
     - hold_droop stops the clock while holding.
     - hold_droop's time per run in the datasheet's bench table.
   * - 10
     - moderate
     - The lost-charge figures did not follow from the delay budget, and two gain terms were missing.
     - The plan's figures were corrected. The model takes the loss and both terms from block runs.
     - The model bench (row model_gain at every corner), whose block runs give the core's delays, the
       switch's on-resistance, the amplifier's gain and unity-gain frequency.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 34 26

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - A second hit between the end of GATE and the fall of RESET_N fired a new gate on an
       integrator that was never reset, so its strobe held the sum of both charges.
     - The monostable ignores comparator edges from the fall of GATE, while RESET_N is high, until
       500 ns after RESET_N falls.
     - channel_gain's two-hit case (row second_hit).
   * - 2
     - A strobe 0.1 us after the hit opened the hold while the network still held 5 to 6% of the
       charge.
     - SAMPLE and KEEP stay high until the synchronised gate has been open for 32 cycles, for events
       and pedestals alike.
     - channel_gain's 2 pC event strobed at 0.1 us (row early_strobe) and tests/sequencer_tb.sv (row
       sequencer_bench).
   * - 3
     - STROBE had no synchroniser, so SAMPLE and KEEP could capture different values.
     - STROBE, READ_REQ and CLEAR pass two flip-flops, and the sequencer acts on STROBE's rising
       edge. STROBE must be at least 30 ns wide. The internal pedestal strobe takes the same two
       cycles.
     - tests/sequencer_tb.sv (strobes at eight phases of the clock, row sequencer_bench).
   * - 4
     - A pedestal request waiting for a gate to end was served inside the monostable's hold-off and
       always dropped.
     - READ_TRIG waits until the synchronised gate has been low for 40 cycles, 975 ns after ARM falls,
       which covers ARM and the hold-off.
     - tests/sequencer_tb.sv (request pending at gate end, hold-off modelled, row sequencer_bench),
       channel_gain's pedestal asked for during an unstrobed gate (row pedestal_served), and
       signoff/pedestal.toml at the crossings where the hold-off is longest.
   * - 5
     - HIT did not tell a pedestal from an event, and strobes were accepted during a pedestal gate.
     - A PEDESTAL output, valid with HIT, is set only by the internal strobe. External strobes are
       ignored from READ_TRIG until the pedestal is held or dropped.
     - tests/sequencer_tb.sv (request during a strobed event, row sequencer_bench).

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 34 26

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 11
     - The monostable's current regulator had no stability row, and its loop holds RMONO, a pin with
       about 5 pF of pad, bond wire and trace.
     - A loop bench with the external 100 kOhm and 5 pF, in both states of the latch.
     - monostable_loop at every corner (row monostable_pm) and at the four crossings.
   * - 12
     - The integrator's offset ramp was argued, not run.
     - A ramp bench with rows on its sigma and on its nominal value. The nominal ramp at fast_hot was
       -2.9 mV/us, from a systematic offset, and the output driver was resized (doc/failures.rst). The
       datasheet states that a pedestal serves events strobed at PEDESTAL_DELAY.
     - integrator_ramp (rows integrator_ramp and integrator_ramp_mismatch) and channel_gain (row
       strobe_latency).
   * - 13
     - Every channel bench started the monostable's latch reset with an .ic, which no run had shown a
       supply ramp to give.
     - A channel run from zero supplies with no .ic.
     - powerup (rows powerup_held and powerup_hit).

Review of the signed-off channel
--------------------------------

The signed-off channel was read as netlists, benches, layout scripts and RTL, and run whole on a clean
clone. None of these cases made a locked row fail, but each made a row or a claim weaker than it read.

.. list-table::
   :header-rows: 1
   :widths: 4 36 34 26

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 14
     - The offset row was judged on the extracted comparator. Its extraction lists each finger of the
       input pair as a device, and the kit's mismatch model draws W and L once per device, so the
       same 40 seeds gave 0.66 mV extracted against 0.97 mV on the schematic.
     - comparator_offset simulates the schematic comparator, under the name comparator_schematic
       that make writes. The datasheet gives both figures with the kit's cause, 0.92 mV on the
       schematic and 0.71 mV extracted with this bench.
     - comparator_offset over 40 fixed seeds at tt (row offset).
   * - 15
     - The second hit after an unstrobed gate started at a fixed time, which fell inside the gate at
       slow_cold and inside the hold-off at fast_hot.
     - The hit is placed 20 ns after the measured fall of that gate at each corner, and the bench
       fails unless RESET_N is still high when the hit crosses the threshold.
     - channel_gain at every corner (row second_hit).
   * - 16
     - The hold-off boundary was not tested. The pile-up hits at 50 and 300 ns fall inside the
       hold-off at every corner, so their rows read 0 by construction.
     - Hits of 2 pC and 0.2 pC at the measured end of the hold-off less 10 and 2 ns, at it, and 5 and
       100 ns after it, each either not taken or held within 2 mV of a lone event.
     - holdoff_2pc and holdoff_0p2pc at every corner (rows holdoff_*), beside pileup (rows
       pileup_*).
   * - 17
     - after_large_mv and hit_settle_mv were printed but judged by no row.
     - Rows of our own on both at every corner.
     - channel_gain (rows after_large and hit_settle).
   * - 18
     - The droop bench stopped the clock while the gate was still open, so the channel held with its
       integrator never re-armed, a state that it never reaches in use.
     - The clock runs until ARM has fallen, and the bench fails unless RESET_N is low and HIT high
       10 us into each hold. The datasheet names what leaks from the hold node.
     - hold_droop at every corner (row droop).
   * - 19
     - CLEAR acted as a level, so a CLEAR held high from before a strobe let HIT stand for one cycle.
     - The sequencer acts on CLEAR's rising edge.
     - tests/sequencer_tb.sv, a CLEAR held high across a strobe (row sequencer_bench).
   * - 20
     - CI's install step refused a system-wide pip install where Debian's Python comes first on PATH,
       and the whole run took 163 CPU-minutes, so a smaller machine would pass CI's time only by luck.
     - .ci/run installs its Python packages into a virtual environment under build/. The PMT pulse
       resolves each event's onset, the clock's driver has no pad capacitor, and the benches whose
       rows do not judge the logic drive the logic nets from bench sources. The divider fault aims at
       the noise bench's charge gain.
     - The bench table of the datasheet, with each run's time before and after, and the clean-clone
       CI's wall and CPU time.

Review of the tile plan
-----------------------

The plan's three-channel tile was read against the specification and the signed-off channel before
the tile was built. These cases are the faults found and how the design answers them.

.. list-table::
   :header-rows: 1
   :widths: 4 36 34 26

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 21
     - The tile's benches could not run in their budgets. One channel costs about 18 s a simulated
       microsecond, a tile three times that, and 40 mismatch samples of a 3.5 us tile run would take
       hours a corner.
     - The gate match is a block bench of a bias, the gate reference and three extracted monostables
       over 20 samples. The crosstalk bench drives the logic nets from bench sources, with no
       co-simulation, and the three sequencers run under one d_cosim only in the tile's power bench.
     - tile_gate_match (about 15 s a sample) and tile_crosstalk, with their CPU times in the
       datasheet's bench table.
   * - 22
     - One open RMONO blinds all three channels. With no discharge current no gate closes, the
       integrators ramp, and every strobe finds an open gate and raises HIT on a value that belongs to
       no event.
     - Each monostable adds a floor current of about 1.2% of IDIS from its own bias, and the sequencer
       refuses a strobe that finds the gate open for 100 cycles or more and raises GATE_FAULT.
     - gate_fault with RMONO open (row gate_rmono_open, at most 250 us at every corner), and
       tests/sequencer_tb.sv with a 4 us gate strobed at 2.3 and 3 us (row sequencer_bench).
   * - 23
     - Three sequencers switch 2 to 3 pC a clock edge through 1 nH onto a ground shared with the hold
       capacitors, with no decoupling, and the bench could not see it, since the d_cosim bridges draw
       no supply current. A 20 pC event also pulls a neighbour's IN by 1.3 mV through 10 fF of pad
       coupling.
     - The logic and the level shifters' VDDD side return to DVSS, each channel decouples its supply
       pairs on chip, a VTH pin separates any two IN pins, and the crosstalk bench adds the sequencers'
       supply charge from the routed design's power report, bond wires on every supply and signal pin,
       and the pads' coupling.
     - tile_crosstalk at every corner (rows tile_false_gates, tile_shift and tile_taken), and its run
       without decoupling, kept in the datasheet.
   * - 24
     - A shared CLEAR drops a hit that belongs to a later strobe. A holds strobe S1's event, B takes S2,
       and the CLEAR meant for S1 drops HIT on B.
     - A strobe or a pedestal request is taken only while no channel of the tile is busy.
     - tests/sequencer_tb.sv with a second sequencer on the shared busy line: S2 refused while the
       first waits, CLEAR dropping the first HIT alone, and a pedestal request held until CLEAR (row
       sequencer_bench).
   * - 25
     - The tile's power had no row that could pass, since three channels draw more than the
       specification's 15 mW, which is a channel's figure.
     - Rows of our own on each channel at 15 mW and the tile at 45 mW, with the sequencers' power from
       the flow's report added and named so.
     - tile_power at tt (rows tile_power and tile_channel_power).

Review of the faster sign-off
-----------------------------

The channel benches were read again after their logic nets moved to bench sources, and run whole on a
clean clone. These cases made rows pass that could not fail, or left the benches on numbers that the
routed design no longer gave.

.. list-table::
   :header-rows: 1
   :widths: 4 36 34 26

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 26
     - The hold-off and pile-up rows passed when the hit was lost. With VTH moved after the lone event
       so that no 2 pC hit could open a gate, every holdoff_2pc row passed, since the bench's own
       decision set both the taken figure and the partial count, and scaled each held difference.
     - A case counts as taken only where its gate opened on GATE_N and the integrator held at least half
       the lone hit's step when SAMPLE fell. OUT is read whether a case was taken or not. The cases that
       must be taken have rows of their own, and the check of each hit's place against the end of its
       own hold-off runs for every case. The partial rows are gone, and the sequencer's handling of a
       hit after a gate and at the end of the hold-off is judged on the model and RTL instead.
     - holdoff_2pc and holdoff_0p2pc at every corner (rows holdoff_*_plus5ns_taken and
       holdoff_*_plus100ns_taken), pileup at tt and fast_hot (row pileup_600ns_taken), and
       tests/sequencer_tb.sv (row sequencer_bench). The planted tests/cases/holdoff_lost_hit.patch
       fails both taken rows of holdoff_2pc at tt (doc/failures.rst).
   * - 27
     - The PMT pulse could lose its onset vertices in the benches that judge gain, delay and walk, since
       ngspice moves a PWL current source to its next vertex only when a time point lands on the last.
       Only channel_gain's second hit was checked.
     - The pulse is a PWL voltage, one volt per ampere, into a transconductance, and every bench that
       judges a charge or a delay sources one check (benches/onset_check.spice), which fails the run
       unless each of the 93 onset vertices of every event lies within 0.5 ps of a time point.
     - channel_gain, timing, core_timing, powerup, hold_droop, the model's channel run, inl, pileup,
       holdoff_2pc and holdoff_0p2pc at every corner, and the check's known cases in
       tests/test_pmt_pulse.py.
   * - 28
     - The driven benches retyped the sequencer's edges from an earlier routed design, 4 to 7 ps off the
       present one, and loaded on-chip nets with a board pad. With the present edges their time step
       collapsed at SAMPLE's fall.
     - flow/edges.py writes spice/sequencer_timing.spice beside the bridges, and the driven benches
       include it. They pause 3 ns ahead of each scheduled edge and set it then, drive KEEP, SAMPLE and
       ARM with the bridge's ramp and no pad, and fail unless every ramp starts and ends on a time
       point.
     - inl, power, pileup, holdoff_2pc and holdoff_0p2pc at every corner, and tests/test_core_bench.py,
       which compares the timing file with the bridges and the d_cosim delay.
   * - 29
     - The clock's input bridge read X inside its 20 mV band, and Icarus counted 0 to X to 1 as two
       rising edges. Each event's onset vertex at the clock's mid-ramp did this, so ARM rose a cycle
       early in every RTL bench.
     - The clock's bridge has one threshold at half of VDDD and cannot read X. channel_gain fails unless
       ARM rises within half a cycle of the edge that the driven benches give it.
     - channel_gain at every corner (the ARM check, printed as arm_rule_ps).
   * - 30
     - inl at slow_cold read 0.0321% FS before the benches changed and 0.0050% after, unexplained.
     - One run at slow_cold for each change showed that the old RTL bench dropped SAMPLE one or two
       cycles early, which held 20 pC 0.69 mV low. The driven bench places SAMPLE's eight cycles. At
       reltol 1e-4 the bench still held 20 pC 80 uV below a run at 1e-5, 0.003% FS, so its transient now
       runs at reltol 1e-5 with a 5 ns step cap.
     - inl at every corner, and the record inl_fine at tt and slow_cold at half that step
       (benches/records.toml, ``make records``), which the datasheet gives beside CI's figure.
   * - 31
     - At 3.6 V, -20 C and wcs passives the hold-off reached 1026 ns, past READ_TRIG, and pedestals
       asked for during a gate were dropped.
     - Half of IDIS discharges C3, so the hold-off scales with RMONO.
     - signoff/pedestal.toml.
