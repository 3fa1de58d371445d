# Wake sequencer constraints

# Define the divided clock
create_clock -name clk_div8 -period 5.0 [get_ports clk_div8]
set_clock_uncertainty -setup 0.2 [get_clocks clk_div8]
set_clock_uncertainty -hold 0.05 [get_clocks clk_div8]

# Drive the clock from the divider's last flop
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q [get_ports clk_div8]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports pd]
set_load 0.01 [get_ports ready]

# Bound PD to one period and drop its hold check. PD is asynchronous and
# only clears the synchroniser, which resynchronises its release.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# Budget READY against clk_div8
set_output_delay -max 2.0 -clock clk_div8 [get_ports ready]
set_output_delay -min 0.0 -clock clk_div8 [get_ports ready]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
