# MAARC logic constraints
current_design maarc_logic

# Define the 25 MHz clock
create_clock -name clk -period 40 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drivers and loads
set controls [get_ports {rst_n start mode[*] latency[*]}]
set trips [get_ports {trip_n[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Count port budgets from the mean clock arrival
# Before the tree this is the clock itself, and once the tree is built it is the register nearest the mean.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Constrain the row controller inputs
set_input_delay {*}$outside -max 8 $controls
set_input_delay {*}$outside -min 0 $controls

# Constrain the level shifter and readout outputs
set_output_delay {*}$outside -max 8 $outputs
set_output_delay {*}$outside -min 0 $outputs

# Bound the comparator trips
# The trips are asynchronous to clk and each lands on the first flop of a two-flop synchroniser.
# Their delay to that flop adds to the capture latency, so it is bounded to 2 ns from the pin, on the
# ideal clock rather than the tree, and only the hold check is dropped.
set_input_delay -clock clk 0 $trips
set_max_delay 2 -ignore_clock_latency -from $trips
set_false_path -hold -from $trips
