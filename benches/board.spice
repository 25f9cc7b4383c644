* PMT AND BOARD
.include pmt_pulse.spice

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

* The clock's driver leaves out the pad's 1 pF. CLK reaches only the sequencer's input bridge, and the
* 50 ps tail of that capacitor held the time step near a picosecond after every clock edge, which was
* three quarters of a channel run's time points. The bridge then switches 35 ps earlier.
.subckt clock_driver SOURCE PIN
rsource SOURCE PIN 50
.ends clock_driver

