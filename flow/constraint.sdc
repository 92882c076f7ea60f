# EDGES AFTER THE FALL OF P1, NS
# The comparators decide 1.07 ns after the strobe (quantizer_step, tdecide at ss_cold, +-2 mV), and
# the strobe rises 0.185 ns after p1 falls (phases at ss_cold).
set decision_ns 1.26
# The DAC switches close on the rise of p2d, earliest at ff_hot (phases over the four corners and the
# three crossings).
set dac_select_ns 3.45
# The DAC keeps sel until p2d falls, at latest 0.33 ns before p1 rises (phases at ff_passives_high).
set select_hold_lead_ns 0.33

# CLOCKS
create_clock -name clk -period 25 -waveform {0 9.5} [get_ports clk]

# The comparators' decision and the DAC drivers' need for sel are virtual clocks of p1's period, placed
# after p1 falls (9.5 ns after clk). t and sel then carry no external delay, which set_max_delay would
# otherwise add to its path.
set decision_edge [expr { 9.5 + $decision_ns }]
set select_edge [expr { 9.5 + $dac_select_ns }]
create_clock -name decision -period 25 -waveform [list $decision_edge [expr { $decision_edge + 12.5 }]]
create_clock -name dac_select -period 25 -waveform [list $select_edge [expr { $select_edge + 12.5 }]]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ENVIRONMENT
set_input_transition 0.2 [all_inputs]
set_load 0.010 [all_outputs]

# COMPARATOR CODE
# t starts to change when p1 falls, ahead of the decision edge.
set_input_delay -clock decision -max 0 [get_ports {t[*]}]
set_input_delay -clock decision -min [expr { -$decision_ns }] [get_ports {t[*]}]

# DAC SELECTIONS
# sel must hold until p2d falls.
set_output_delay -clock dac_select -max 0 [get_ports {sel[*]}]
set_output_delay -clock dac_select -min [expr { $select_edge + $select_hold_lead_ns - 25 }] [get_ports {sel[*]}]

# Selection budget, from the decision to sel at the drivers
set_max_delay [expr { $dac_select_ns - $decision_ns }] -from [get_ports {t[*]}] -to [get_ports {sel[*]}]

# OUTPUT CODE AND INTEGRATOR RESET
# d is read when p1 falls, 9.5 ns after clk. rst_sync_n must release the integrators by then too, so
# that they start on a whole sampling phase.
set_output_delay -clock clk -max 15.5 [get_ports {d[*] rst_sync_n}]
set_output_delay -clock clk -min 0 [get_ports {d[*] rst_sync_n}]

# ASYNCHRONOUS INPUTS
# rst_n and dwa_en enter two-stage synchronisers. Their wires keep a bound of a fifth of the
# period and no hold check.
set_input_delay -clock clk 0 [get_ports {rst_n dwa_en}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {rst_n dwa_en}]
set_false_path -hold -from [get_ports {rst_n dwa_en}]
