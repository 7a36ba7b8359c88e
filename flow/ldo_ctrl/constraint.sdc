# Range controller at 10 MHz, with a 5 % derate

current_design ldo_ctrl

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# en_req and range_req pass two flops, so their delay only gives the tools a bound
set_input_delay [expr {$clk_period * 0.2}] -clock clk [get_ports {en_req range_req rst_n}]
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
