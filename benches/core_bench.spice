.include board.spice
.include ../spice/channel.spice

* INITIAL STATE
* The monostable's latch is bistable, so the operating point may find it set. It starts reset, as it
* comes up from a supply ramp.
.ic v(xcore.xmonostable.q)=0

* SUPPLIES AND REFERENCES
vvdd vdd_board 0 {vdd}
rvdd vdd_board VDD 0.5
vvddd vddd_board 0 {vddd}
rvddd vddd_board VDDD 0.5
vvcm vcm_board 0 1.2
rvcm vcm_board VCM 10
cvcm VCM 0 100n
rvth vth_board VTH 10
cvth VTH 0 100n
rmono RMONO 0 100k
cout OUT 0 15p

* CHANNEL WITHOUT ITS SEQUENCER
* The logic nets of the core are driven from the board as standard-cell outputs would drive them.
xboard anode IN board
xcore IN VTH VCM RMONO OUT gate_n keep sample arm read_trig VDD VDDD 0 channel_core
xkeep_driver keep_source keep logic_driver
xsample_driver sample_source sample logic_driver
xarm_driver arm_source arm logic_driver
xread_driver read_source read_trig logic_driver
cgate_n gate_n 0 5f

* SCHEDULED LOGIC
* A logic level whose edges the control block sets while the run is paused, as a PWL current into 1 Ohm.
* A PWL current source sets a breakpoint at its first vertex at any breakpoint before it, while a PWL
* voltage source would wait for the last vertex it knew of, which may lie beyond the end of the run.
.subckt scheduled_level SOURCE
ilevel 0 level pwl(1 0 2 0)
rlevel level 0 1
elevel SOURCE 0 level 0 1
.ends scheduled_level

* PLACED PULSE
* A PMT pulse that the control block places while the run is paused, with the board's pulse shape. It is
* a PWL voltage source driving a transconductance, because a voltage source finds its next vertex at any
* time point past the last one it set. A PWL current source moves from one vertex to the next only when
* a time point lands on it, and that chain broke partway through some pulses in the channel runs. Until
* it is placed, the PWL repeats every ARMING and reads the placed vertices at its next repetition, so a
* pulse must be placed at least ARMING ahead of its start.
.subckt placed_pulse ANODE params: arming=100n
vshape shape 0 pwl(0 0 {arming} 0) r=0
gpulse ANODE 0 shape 0 1
.ends placed_pulse

* SEQUENCER TIMING
* The driven benches place each edge where the sequencer's RTL and its bridges (spice/sequencer_edges.spice)
* place it. The registers see the board clock's rising edge 263 ps after its mid-ramp, and each output
* switches 300 ps later (the delay of d_cosim) plus its buffer's delay, ramping over its bridge's edge.
* GATE_N and STROBE reach the registers through their input buffers, STROBE 0.56 ns after its source
* starts its 1 ns ramp.
.csparam clock_first={5.5n+263p}
.csparam clock_period=25n
.csparam gate_n_delay=61p
.csparam strobe_delay={0.56n+56p}
.csparam keep_rise={300p+223p}
.csparam keep_fall={300p+227p}
.csparam keep_rise_ramp=184p
.csparam keep_fall_ramp=142p
.csparam sample_rise={300p+240p}
.csparam sample_fall={300p+240p}
.csparam sample_rise_ramp=177p
.csparam sample_fall_ramp=137p
.csparam arm_rise={300p+201p}
.csparam arm_fall={300p+208p}
.csparam arm_rise_ramp=178p
.csparam arm_fall_ramp=138p
.csparam logic_high={vddd}
