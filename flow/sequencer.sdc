# CLOCK
create_clock -name clk -period 25 [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Four outputs drive level shifters of about 23 fF, and HIT, PEDESTAL, GATE_FAULT and BUSY are taken at
# the same load.
set_load 0.023 [all_outputs]

# PORT BUDGETS
# The inputs are asynchronous and go through the synchronisers, so their delay is a modest budget only.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.5 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 2.5 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# TILE
# BUSY and the tile's busy input are synchronous. A neighbour's BUSY passes the tile's OR gate and a few
# hundred microns of wire to this input in the same cycle, so BUSY must reach its port within 10 ns of the
# clock and the tile's busy input is given 12 ns. These replace the asynchronous inputs' budget above.
set_input_delay {*}$outside -max 12.0 [get_ports tile_busy]
set_input_delay {*}$outside -min 0.5 [get_ports tile_busy]
set_output_delay {*}$outside -max 15.0 [get_ports busy]
set_output_delay {*}$outside -min 0.0 [get_ports busy]
