.include board.spice
.include ../spice/channel.spice

* INITIAL STATE
* The monostable's latch is bistable, so the operating point may find it set. It starts reset, as it
* comes up from a supply ramp.
.ic v(xchannel.xcore.xmonostable.q)=0

* SUPPLIES AND REFERENCES
vvdd vdd_board 0 {vdd}
rvdd vdd_board VDD 0.5
vvddd vddd_board 0 {vddd}
rvddd vddd_board VDDD 0.5
vvcm vcm_board 0 1.2
rvcm vcm_board VCM 10
cvcm VCM 0 100n
vvth vth_board 0 {1.2 - threshold}
rvth vth_board VTH 10
cvth VTH 0 100n
rmono RMONO 0 100k
cout OUT 0 15p

* CHANNEL
xboard anode IN board
xchannel IN VTH VCM RMONO OUT CLK RST_N STROBE READ_REQ CLEAR HIT PEDESTAL GATE_FAULT VDD VDDD 0 channel
xclk_driver clk_source CLK clock_driver
xrst_driver rst_source RST_N logic_driver
xstrobe_driver strobe_source STROBE logic_driver
xread_driver read_source READ_REQ logic_driver
xclear_driver clear_source CLEAR logic_driver
chit HIT 0 5f
cpedestal PEDESTAL 0 5f
cgate_fault GATE_FAULT 0 5f
vrst rst_source 0 pwl(0 0 50n 0 51n {vddd})
