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
