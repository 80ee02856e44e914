# 10 MHz, the fastest that the chip's configuration registers or a tester will change these static pins
create_clock -name vclk -period 100

set_input_delay -max 30 -clock vclk [all_inputs]
set_input_delay -min 0 -clock vclk [all_inputs]
set_output_delay -max 30 -clock vclk [all_outputs]
set_output_delay -min 0 -clock vclk [all_outputs]

# register outputs drive the pins, and the widest switch gate (trim leg, w = 4 um) is about 20 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
