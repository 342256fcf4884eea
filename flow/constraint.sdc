# seq on the chiplet's 250 MHz clock
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# reset, from the chiplet's reset synchroniser on clk
set_input_delay -clock clk -max [expr {0.3 * $clk_period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.2 [get_ports rst_n]

# en is asynchronous to clk and meets only the first synchroniser stage, so a hold check
# on it means nothing. A 1 ns bound keeps its wire short against the settling time.
set_input_delay -clock clk 0 [get_ports en]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# outputs
# busy feeds the clock gate's enable latch and ready the chiplet's logic, both on clk. The
# others reach the level shifters, which sample nothing, and share the same budget.
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
