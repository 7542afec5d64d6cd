current_design sar_ctrl

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# cmp comes from the comparator's SR latch, which is set about 10 ns after clk
# rises and holds until the next high phase. 30 ns leaves room for a slow
# decision near balance, and 4 ns for the shorter latch clock delay when fast.
set_input_delay -clock clk -max 30.0 [get_ports cmp]
set_input_delay -clock clk -min 4.0 [get_ports cmp]

# code, sense_en and chop pass the logic_io buffers, after which the DAC and
# the sensor settle for three cycles before the comparator fires. strobe only has
# to reach the clock gate in logic_io before the next rising edge. 20 ns
# outside the block is ample for all of them.
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n is released at any time and passes a two-flop synchroniser before the
# state machine leaves IDLE, so removal is not checked and the release only
# has to reach every register within 10 ns
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
