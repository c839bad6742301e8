# arkgap test-access register constraints

# Tester clock, 50 MHz
create_clock -name tck -period 20 [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# On-chip variation, 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Pin drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Tester inputs, driven 2 ns after the falling edge of tck, with 1 ns of tester skew either way
set_input_delay -clock tck -clock_fall -max 3 [get_ports {tdi tupd}]
set_input_delay -clock tck -clock_fall -min 1 [get_ports {tdi tupd}]

# Tester samples tdo on the next rising edge
set_output_delay -clock tck -max 6 [get_ports tdo]
set_output_delay -clock tck -min 0 [get_ports tdo]

# Asynchronous reset
# The power-on reset releases trst_n while tck is stopped, so no tck edge is timed against it (no removal check).
# The bound keeps the reset's path to every register within a tenth of a period.
set_max_delay 2 -from [get_ports trst_n]
set_false_path -hold -from [get_ports trst_n]

# Trim code to the level shifters
# Nothing samples the code, which changes only at an update: a bound on its settling serves, and no hold check applies.
set_max_delay 5 -to [get_ports {test_en trim[*]}]
