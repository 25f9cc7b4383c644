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
* KEEP, SAMPLE, ARM and READ_TRIG are on-chip nets driven by standard cells. Each is driven straight by
* its output bridge's ramp, as in the channel runs, with no board driver. READ_TRIG stays low.
xboard anode IN board
xcore IN VTH VCM idis ib_ref OUT gate_n keep sample arm read_trig VDD VDDD 0 0 channel_core
xreference VDD 0 ib_ref RMONO idis 0 0 gate_reference
xkeep keep scheduled_level
xsample sample scheduled_level
xarm arm scheduled_level
vread_trig read_trig 0 0
cgate_n gate_n 0 5f

* SCHEDULED LOGIC
* A logic level whose edges the control block sets while the run is paused, as a PWL current into 1 Ohm.
* A PWL current source sets a breakpoint at its first vertex from any breakpoint before it, and at its
* next vertex from each vertex, so one breakpoint between the pause and a ramp makes the time steps stop
* at both ends of the ramp.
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
* The sequencer's delays and edges are the routed design's, from spice/sequencer_timing.spice, which
* flow/edges.py writes beside spice/sequencer_edges.spice. The registers see the board clock's rising
* edge CLOCK_ARRIVAL after its mid-ramp, and each output starts its ramp NAME_RISE or NAME_FALL after
* that. Two times are this bench's own, as in the channel runs: the board clock's mid-ramp at 5.5 ns,
* and the 0.56 ns that the strobe pad takes to half swing after its source starts its 1 ns ramp. The
* control blocks add them to the routed delays.
.include ../spice/sequencer_timing.spice
.csparam clock_period=25n
.csparam logic_high={vddd}
