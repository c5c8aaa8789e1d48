# sinc3 decimator timing, slow and fast library corners
current_design sinc3_decimator

# clk is the macro cycle, 500 kHz, rising where phi_fb rises. The comparator's latch sets bit_in by the end of
# phi_cmp at 1975 ns and holds it until the next phi_cmp at 1940 ns, so the bit reaches the flop only 25 ns
# before the edge that takes it. We keep the real 2 us period and put that window in the input delay.
set clk_period 2000.0
create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay -max 1975.0 -clock clk [get_ports bit_in]
set_input_delay -min 1940.0 -clock clk [get_ports bit_in]

# reset and the outputs belong to logic on the same clock; 100 ns is left to the wiring and that logic
set_input_delay -max 100.0 -clock clk [get_ports rst_n]
set_input_delay -min 0.0 -clock clk [get_ports rst_n]
set_output_delay -max 100.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {bit_in rst_n}]
set_load 0.01 [all_outputs]

# 5 % derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
