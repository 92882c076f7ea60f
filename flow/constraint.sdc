# CLOCKS
create_clock -name clk -period 25 -waveform {0 9.5} [get_ports clk]

# The comparators' decision and the DAC drivers' need for sel are virtual clocks of p1's period,
# 1.0 ns and 3.0 ns after p1 falls (9.5 ns after clk). t and sel then carry no external delay,
# which set_max_delay would otherwise add to its path.
create_clock -name decision -period 25 -waveform {10.5 23}
create_clock -name dac_select -period 25 -waveform {12.5 25}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ENVIRONMENT
set_input_transition 0.2 [all_inputs]
set_load 0.010 [all_outputs]

# COMPARATOR CODE
# t starts to change when p1 falls, 1.0 ns ahead of the decision edge.
set_input_delay -clock decision -max 0 [get_ports {t[*]}]
set_input_delay -clock decision -min -1.0 [get_ports {t[*]}]

# DAC SELECTIONS
# sel must hold until p2d falls, 0.5 ns before clk rises and so 12.0 ns after the select edge.
set_output_delay -clock dac_select -max 0 [get_ports {sel[*]}]
set_output_delay -clock dac_select -min -12.0 [get_ports {sel[*]}]

# Selection budget of the timing table, from the decision at 1.0 ns to sel at the drivers at 3.0 ns.
set_max_delay 2.0 -from [get_ports {t[*]}] -to [get_ports {sel[*]}]

# OUTPUT CODE
# d is read when p1 falls, 9.5 ns after clk.
set_output_delay -clock clk -max 15.5 [get_ports {d[*]}]
set_output_delay -clock clk -min 0 [get_ports {d[*]}]

# ASYNCHRONOUS INPUTS
# rst_n and dwa_en enter two-stage synchronisers. Their wires keep a bound of a fifth of the
# period and no hold check.
set_input_delay -clock clk 0 [get_ports {rst_n dwa_en}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {rst_n dwa_en}]
set_false_path -hold -from [get_ports {rst_n dwa_en}]
