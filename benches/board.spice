* PMT AND BOARD
* One PMT event: a linear 3 ns rise and a 15 ns exponential fall carrying CHARGE, drawn out of the anode.
.subckt pmt_pulse ANODE params: charge=0.2p start=100n
.param rise=3n fall=15n peak={charge/(0.5*rise+fall)}
bpulse ANODE 0 i={time < start ? 0 : time < start+rise ? peak*(time-start)/rise : peak*exp(-(time-start-rise)/fall)}
.ends pmt_pulse

* Cable and board capacitance with the pad, the anode's return, and the coupling capacitor to IN.
.subckt board ANODE IN
cnet ANODE 0 10p
rreturn ANODE 0 1meg
ccouple ANODE IN_board 100n
rbond IN_board IN 1
.ends board

* A 1.2 V logic driver on the board: 50 ohm into the pad and its wiring.
.subckt logic_driver SOURCE PIN
rsource SOURCE PIN 50
cpad PIN 0 1p
.ends logic_driver

