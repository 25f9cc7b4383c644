# CLOCK
create_clock -name clk -period 25 [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Four outputs drive level shifters of about 23 fF, and HIT and PEDESTAL are taken at the same load.
set_load 0.023 [all_outputs]

# PORT BUDGETS
# The inputs are asynchronous and go through the synchronisers, so their delay is a modest budget only.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.5 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 2.5 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
