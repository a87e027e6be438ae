# SELDRO calibration logic constraints

current_design seldro_cal

# Clocks
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# The extracted core reaches 1.65 GHz at code 31 at the fast corner (range
# bench), a div4 period of 2.42 ns, so 2.4 ns covers every code.
create_clock -name div4 -period 2.4 [get_ports div4]

# The window enable reaches div4 through a two-flop synchroniser, and clear
# is released while that enable is still low. The count returns unsynchronised
# but is read only at DECIDE, after the DRAIN wait has stopped it.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div4]

# Drive and load
set_input_transition 0.15 [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets, a fifth of the ref_clk period
set port_delay [expr {0.2 * 20.0}]
set_input_delay $port_delay -clock ref_clk [get_ports {rst_n pd load trim[*]}]
set_output_delay $port_delay -clock ref_clk [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
