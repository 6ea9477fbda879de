current_design gefacmp_dr_add4

# no clock reaches the block; a virtual one gives the placer and router
# a budget for every path from a port to a port
set clk_period 5.0
create_clock -name handshake -period $clk_period

set_input_delay 0 -clock handshake [all_inputs]
set_output_delay 0 -clock handshake [all_outputs]
set_load 0.005 [all_outputs]
