current_design sequencer

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {pd dout[*]}]
set_load 0.010 [all_outputs]

# the code register launches dout on the same edge
set_input_delay -clock clk -max 1.0 [get_ports {dout[*]}]
set_input_delay -clock clk -min 0.1 [get_ports {dout[*]}]

# trims, cal and hold settle within the 1.5 ns track phase
set_output_delay -clock clk -max 3.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Bound pd and drop its hold check, because every flop keeps its reset
# value until the two-flop synchroniser releases it.
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
