# Constraints of the calibration sequencer, 50 MHz on vddl

current_design cal_sequencer

# clock
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
# The clock comes through the and2 gate of the top level and decision through
# a kit buffer. en and rst_n come from outside the macro.
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports decision]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {en rst_n}]
# a kit buffer's input (2 fF) and its wire
set_load 0.01 [all_outputs]

# decision
# The comparator latches on strobe's rising edge, a cycle before the sequencer
# samples it, and its SR stage holds the result until the next strobe. Half
# the period covers strobe's own delay out of the macro and a slow regeneration
# near the threshold. decision only moves after a strobe edge, so its earliest
# change trails the clock by at least strobe's clock-to-output (0.2 ns).
set_input_delay -clock clk -max 10.0 [get_ports decision]
set_input_delay -clock clk -min 0.2 [get_ports decision]

# asynchronous inputs
# en feeds the two-flop synchroniser, the ready gate and the asynchronous
# clears, rst_n the asynchronous reset of every flop. Neither has a clock, so
# each keeps a 10 ns bound from the pin to its loads (recovery of the reset
# pins included) and no hold or removal check.
set_input_delay -clock clk 0 [get_ports {en rst_n}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

# outputs
# Each output drives a kit buffer into a level shifter, the comparator or the
# clock gate. 4 ns of the cycle is reserved for that stage and the rest for
# the macro. Nothing outside samples them on this clock, so the minimum is zero.
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
