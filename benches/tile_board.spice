.include pmt_pulse.spice

* BOND WIRE
.subckt bond_wire BOARD PAD
rwire BOARD middle 0.5
lwire middle PAD 1n
.ends bond_wire

* SUPPLIES
* Each supply comes from the board's regulator through one pad.
vvdd vdd_board 0 {vdd}
xbond_vdd vdd_board VDD bond_wire
xbond_avss 0 AVSS bond_wire
* The die's substrate faces the package's ground paddle through the die attach, about 1.5 pF for 1 mm2
* under 25 um of epoxy. Without it AVSS hung on its bond wire alone, and the time step collapsed on AVSS
* at the reset's edge in the tile with its drawn monostables and gate reference.
cdie AVSS 0 1.5p
vvddd vddd_board 0 {vddd}
xbond_vddd vddd_board VDDD bond_wire
xbond_dvss 0 DVSS bond_wire

* REFERENCES
vvcm vcm_board 0 1.2
rvcm vcm_board vcm_filter 10
cvcm vcm_filter 0 100n
xbond_vcm vcm_filter VCM bond_wire
rmono RMONO 0 100k
cmono RMONO 0 5p

* THRESHOLDS
.subckt threshold_pin PIN params: level=1.193
vsource source 0 {level}
rsource source filter 10
cfilter filter 0 100n
xbond filter PIN bond_wire
.ends threshold_pin
xvth_a VTH_A threshold_pin level={1.2 - threshold}
xvth_b VTH_B threshold_pin level={1.2 - threshold}
xvth_c VTH_C threshold_pin level={1.2 - threshold}

* INPUT NETWORKS
* Cable and board capacitance at the anode, the anode's return and the coupling capacitor, as on the
* single channel's board, with the IN pad's bond wire.
.subckt tile_board ANODE IN
cnet ANODE 0 10p
rreturn ANODE 0 1meg
ccouple ANODE in_board 100n
xbond in_board IN bond_wire
.ends tile_board
xboard_a anode_a IN_A tile_board
xboard_b anode_b IN_B tile_board
xboard_c anode_c IN_C tile_board

* PAD COUPLING
* The pads lie in the order VTH_A, IN_A, VTH_B, IN_B, VTH_C, IN_C, with 10 fF between neighbours. The
* plan's 10 fF between neighbouring IN pads is kept as well, although a VTH pad lies between them, so the
* coupling from one input to the next is overstated.
cpad_vth_a_in_a VTH_A IN_A 10f
cpad_in_a_vth_b IN_A VTH_B 10f
cpad_vth_b_in_b VTH_B IN_B 10f
cpad_in_b_vth_c IN_B VTH_C 10f
cpad_vth_c_in_c VTH_C IN_C 10f
cpad_in_a_in_b IN_A IN_B 10f
cpad_in_b_in_c IN_B IN_C 10f

* OUTPUT LOADS
cout_a OUT_A 0 15p
cout_b OUT_B 0 15p
cout_c OUT_C 0 15p

