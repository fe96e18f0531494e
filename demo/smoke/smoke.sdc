# swpecl smoke block: combinational, so a virtual clock times input to output.
create_clock -name vclk -period 5.0
set_input_delay 1.0 -clock vclk [all_inputs]
set_output_delay 1.0 -clock vclk [all_outputs]
set_driving_cell -lib_cell BUF_X2 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
