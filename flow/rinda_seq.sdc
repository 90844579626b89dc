current_design rinda_seq

create_clock -name clk -period 50 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en has its own synchroniser, and rst_n reaches only the reset synchroniser's clear
set_false_path -from [get_ports {rst_n en}]

# load and code come from the 1.8 V timing logic beside the macro, launched on the
# falling edge
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -clock_fall -max 10 [get_ports {load code[*]}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {load code[*]}]

# Every output must reach its level shifter (about 30 fF, with its wire 50 fF) within
# 10 ns of the edge that moves it. Openings come on rising and closings on falling
# edges, so both edges capture.
set_load 0.05 [all_outputs]
set_output_delay -clock clk -max 15 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -clock_fall -max 15 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 -add_delay [all_outputs]

# samp opens on a rising edge and the next code follows on the falling edge after it, so
# samp's opening reaches its pin within 4 ns of its edge: with the dac lines as early as
# 0 ns after theirs and the clock's shortest high time (24 ns), samp then opens at least
# 20 ns before the code changes at the pins (the race bench runs those edges).
set_output_delay -clock clk -max 21 -add_delay [get_ports {samp[*]}]
set_output_delay -clock clk -clock_fall -max 21 -add_delay [get_ports {samp[*]}]
