# Precharge clock: CLK low = precharge, high = evaluate; 5 ns cycle.
create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports {x[*] k[*]}]
set_output_delay 0.5 -clock clk [all_outputs]
