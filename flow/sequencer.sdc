# sequencer clocks and port budgets
set clk_period 4000

create_clock -name phi1 -period $clk_period -waveform {0 1000} [get_ports phi1]
create_clock -name phi2 -period $clk_period -waveform {2000 3000} [get_ports phi2]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {phi1 phi2 rst_n}]
set_load 0.01 [all_outputs]

# The bench changes rst_n in T4, within 500 ns of the fall of phi2, so its release
# keeps recovery and removal margins to both clocks.
set_input_delay -clock phi2 -clock_fall -max 500 [get_ports rst_n]
set_input_delay -clock phi2 -clock_fall -min 0 [get_ports rst_n]

# The switch controls feed level shifters, not registers. We hold each of them to
# 10 ns from the edge that launches it, which is well inside the switch group timing.
set_output_delay -clock phi1 0 [all_outputs]
set_max_delay 10 -to [all_outputs]
set_min_delay 0 -to [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
