current_design cal_ctrl

create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# en is asynchronous and only reaches the reset synchroniser
set_false_path -from [get_ports en]

# comp settles about 11 ns into the strobe cycle (comparator clock at 6 ns plus its 5 ns decision)
set_input_delay -max 15.0 -clock clk [get_ports comp]
set_input_delay -min 0.0 -clock clk [get_ports comp]

# outputs must settle within 5 ns of the edge, ahead of the comparator clock at 6 ns
set_output_delay -max 20.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {en comp}]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
