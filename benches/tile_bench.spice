.include tile_board.spice
.include ../spice/tile.spice

* INITIAL STATE
* Each monostable's latch is bistable, so the operating point may find it set. It starts reset, as it
* comes up from a supply ramp.
.ic v(xtile.xcore_a.xmonostable.q)=0 v(xtile.xcore_b.xmonostable.q)=0 v(xtile.xcore_c.xmonostable.q)=0

* TILE WITHOUT ITS SEQUENCERS
* READ_TRIG stays low, on DVSS as its output cell holds it.
xtile IN_A IN_B IN_C VTH_A VTH_B VTH_C VCM RMONO OUT_A OUT_B OUT_C
+ gate_n_a keep_a sample_a arm_a DVSS
+ gate_n_b keep_b sample_b arm_b DVSS
+ gate_n_c keep_c sample_c arm_c DVSS
+ VDD AVSS VDDD DVSS tile_analog
cgate_n_a gate_n_a DVSS 5f
cgate_n_b gate_n_b DVSS 5f
cgate_n_c gate_n_c DVSS 5f
xkeep_a keep_a VDDD DVSS scheduled_logic
xsample_a sample_a VDDD DVSS scheduled_logic
xarm_a arm_a VDDD DVSS scheduled_logic
xkeep_b keep_b VDDD DVSS scheduled_logic
xsample_b sample_b VDDD DVSS scheduled_logic
xarm_b arm_b VDDD DVSS scheduled_logic
xkeep_c keep_c VDDD DVSS scheduled_logic
xsample_c sample_c VDDD DVSS scheduled_logic
xarm_c arm_c VDDD DVSS scheduled_logic

* SCHEDULED LOGIC
* A logic level whose edges the control block sets while the run is paused, as a PWL current into 1 Ohm
* that runs from 0 to VDDD's nominal level. The level rides on DVSS, as the sequencer's output cells
* drive it. With its high level on VDDD as well, through a B-source, the time step collapsed on AVSS at
* the first edge of SAMPLE at tt (doc/failures.rst). A PWL current source sets a breakpoint at its
* first vertex from any breakpoint before it, and at its next vertex from each vertex, so one breakpoint
* between the pause and a ramp makes the time steps stop at both ends of the ramp. The charge that the
* sequencer draws for each toggle of the output is a second PWL, which the control block sets with the
* edge as a triangle from the registers' clock edge.
.subckt scheduled_logic SOURCE VDDD DVSS
ilevel 0 level pwl(1 0 2 0)
rlevel level 0 1
edrive SOURCE DVSS level 0 1
itoggle 0 toggle pwl(1 0 2 0)
rtoggle toggle 0 1
gsupply VDDD DVSS toggle 0 1
.ends scheduled_logic

* SEQUENCER SUPPLY
* The bridges of d_cosim draw no supply current, so each sequencer's charge from the routed design's
* power report comes in on VDDD and returns on DVSS at the pads, with the leakage all the time. The three
* sequencers' clock charge comes from benches/tile_clock_charge.spice, as a triangle at every edge of
* CLK within the windows that the bench gives and as its mean current elsewhere. With a triangle at every
* edge throughout, the logic supply rang on its bond wires without pause and one microsecond of the tile
* took about 10000 time points, so the bench places its windows where the figures are decided.
.include ../spice/sequencer_supply.spice
.csparam keep_charge={sequencer_keep_charge}
.csparam keep_width={sequencer_keep_width}
.csparam sample_charge={sequencer_sample_charge}
.csparam sample_width={sequencer_sample_width}
.csparam arm_charge={sequencer_arm_charge}
.csparam arm_width={sequencer_arm_width}
.csparam clock_peak={6 * sequencer_clock_charge / sequencer_clock_width}
.csparam clock_width={sequencer_clock_width}
vclock_charge clock_charge 0 pwl(0 0 1 0)
gsequencer_clock VDDD DVSS clock_charge 0 1
isequencer_leakage VDDD DVSS {3 * sequencer_leakage_current}

* PLACED PULSE
* A PMT pulse that the control block places before the run, with the board's pulse shape. A PWL voltage
* source finds its next vertex at any time point past the last one it set, while a PWL current source
* moves on only when a time point lands on its last vertex. Until it is placed, the PWL repeats every
* ARMING.
.subckt placed_pulse ANODE params: arming=100n
vshape shape 0 pwl(0 0 {arming} 0) r=0
gpulse ANODE 0 shape 0 1
.ends placed_pulse

* SEQUENCER TIMING
* The sequencer's delays and edges are the routed design's, from spice/sequencer_timing.spice. The board
* clock's mid-ramp lies at 5.5 ns and the strobe pad reaches half swing 0.56 ns after its source starts
* its 1 ns ramp, as in the channel runs.
.include ../spice/sequencer_timing.spice
.csparam clock_period=25n
.csparam logic_high={vddd}
