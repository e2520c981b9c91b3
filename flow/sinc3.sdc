current_design sinc3

create_clock -name clk -period 325.5 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# bs changes a few ns after clk rises and is taken on the falling edge.
set_input_delay -max 20.0 -clock clk [get_ports bs]
set_input_delay -min 2.0 -clock clk [get_ports bs]
set_output_delay 65.0 -clock clk [get_ports {dout[*] valid}]

# rst_n is released through the two-register synchroniser.
set_false_path -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
