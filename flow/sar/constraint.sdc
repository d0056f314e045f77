current_design bq_sar

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads on the analog side
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# comparator decision, launched by the falling clock edge through cmp_clk, the level
# shifter and the StrongARM, and held by the SR latch until the next evaluation
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports cmp]

# trim must settle within 5 ns of the rising edge, so the DAC and the comparator's
# low-pass have the rest of the high phase before the next evaluation
set_output_delay -clock clk -max 45.0 [get_ports {trim[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {trim[*]}]

# cmp_clk starts each evaluation at the falling edge
set_output_delay -clock clk -clock_fall -max 20.0 [get_ports cmp_clk]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports cmp_clk]

set_output_delay -clock clk -max 10.0 [get_ports done]
set_output_delay -clock clk -min 0.0 [get_ports done]

# rst is asynchronous. It clears the synchronizer directly and its release reaches
# the SAR only through the two flops, so it keeps a bound on its spread and no hold
# check. Recovery and removal of the flops behind the synchronizer are timed as usual.
set_input_delay -clock clk 0.0 [get_ports rst]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst]
set_false_path -hold -from [get_ports rst]
