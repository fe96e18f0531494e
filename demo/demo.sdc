# swpecl demonstrator constraints.
# The mode register runs on CLK (a slow configuration clock). The data path PECLRX -> ISOLO ->
# buffers -> LSHV is asynchronous to it: a virtual clock at the 1.2 Gb/s bit time bounds it.
# SLEEP, ISO, SAVE and RESTORE come from an always-on power controller that sequences them
# (microseconds apart): no timing path.
create_clock -name clk -period 10.0 [get_ports CLK]
create_clock -name vbit -period 0.833
set_input_delay 1.0 -clock clk [get_ports {MODE[*] RESET_B}]
set_input_delay 0.0 -clock vbit [get_ports {INP INN}]
set_output_delay 0.0 -clock vbit [get_ports {RXD TXD_P TXD_N}]
set_output_delay 1.0 -clock clk [get_ports {TX_ENPUL TX_ENCL}]
set_false_path -from [get_ports {SLEEP ISO SAVE RESTORE}]
set_false_path -to [get_ports PWR_ACK]
set_driving_cell -lib_cell BUF_X2 -pin Y [get_ports {CLK RESET_B MODE[*] SLEEP ISO SAVE RESTORE}]
set_load 0.005 [all_outputs]
