# KEET controller constraints

current_design keet_conv

# Clock
# 100 ns (10 MHz) covers the VCO's top of about 2.7 MHz at every corner with a
# margin of more than three.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port electricals
set outputs [get_ports {count[*] done}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rtc rst_n fine start}]
set_load 0.01 $outputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs
# rtc and start enter only the first stage of their synchronisers, so the bound
# only keeps the wire short and the hold check is void.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {rtc start}]
set_false_path -hold -from [get_ports {rtc start}]

# fine is read only on the cycle that accepts a synchronised start, at least two
# clk periods after the host has set it, so one period bounds it.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports fine]
set_false_path -hold -from [get_ports fine]

# rst_n clears only the two flops of the reset synchroniser, which release the
# internal reset on clk, so the bound only keeps the wire short and the removal
# check is void.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Outputs
# count and done are static while done is high, and the host samples count only
# after its own synchroniser has seen done, so one period bounds both.
set_max_delay $clk_period -ignore_clock_latency -to $outputs
set_false_path -hold -to $outputs
