current_design sequencer

# read clock, high half is the read window
set clk_period 100.0
create_clock -name clk -period $clk_period -waveform [list 0.0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# comparator bit
# above moved 0.69 ns after clk fell at the earliest in the model bench's run at ff_hot, 1.32 V and
# 85 C, so 0.5 ns stands for the faster fast corner at -40 C
set_input_delay -clock clk -clock_fall -max 6.0 [get_ports above]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports above]

# start, rst_n and the count range are taken to change within 10 ns after clk rises, half a period
# away from the falling edge at which the registers act. This also times recovery and removal.
set_input_delay -clock clk -max 10.0 [get_ports {start rst_n first[*] last[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {start rst_n first[*] last[*]}]

# column inputs sampled on the rising edge
set_output_delay -clock clk -max 2.0 [get_ports {tm x[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {tm x[*]}]

# The column's write window opens 4 ns after clk falls at the earliest. wl and d are timed to the
# next falling edge with an output delay of the period less those 4 ns.
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - 4.0}] [get_ports {d wl[*]}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {d wl[*]}]

# tester strobe on the next falling edge
set tester_ports [get_ports {count[*] result result_valid result_count[*] done}]
set_output_delay -clock clk -clock_fall -max 2.0 $tester_ports
set_output_delay -clock clk -clock_fall -min 0.0 $tester_ports
