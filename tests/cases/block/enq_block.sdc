# enq_block timing constraints. clk is the latch enable (latches transparent while it is high).
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
set_input_delay 0.5 -clock clk [get_ports {d[*]}]
set_output_delay 0.5 -clock clk [get_ports {q[*] x[*]}]
set_input_transition 0.1 [get_ports {d[*] clk}]
set_load 0.005 [get_ports {q[*] x[*]}]
