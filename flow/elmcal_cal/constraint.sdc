# CLOCK
create_clock -name clk -period 100 [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# dec changes no earlier than the strobe's rising edge, 50 ns into the period, and is held by the SR latch from 55 ns
set_input_delay -clock clk -max 55 [get_ports dec]
set_input_delay -clock clk -min 50 [get_ports dec]

# rst_n is asynchronous, and its release is timed by the two-flop synchroniser
set_false_path -from [get_ports rst_n]

# fclk is asynchronous to the strobe and enters through a two-flop synchroniser
set_false_path -from [get_ports fclk]

# en clears its two-flop synchroniser asynchronously, and its rise is timed by the synchroniser
set_false_path -from [get_ports en]

# hyst is a static setting
set_false_path -from [get_ports {hyst[*]}]

# OUTPUTS
# a new code must settle in the 50 ns before the next strobe evaluation, and the old one is not read after the clock edge
set_output_delay -clock clk -max 50 [get_ports {trim[*] cal done}]
set_output_delay -clock clk -min 0 [get_ports {trim[*] cal done}]

# slow sets the filter's range, a level that nothing samples at the strobe's pace
set_false_path -to [get_ports slow]

# the hysteresis enables are levels that switch DAC groups, read by no clocked stage
set_false_path -to [get_ports {hyst_groups[*]}]
