# SAR controller constraints, 20 MHz calibration clock
current_design sar_ctrl

set clk_period 50.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay $io_delay -clock clk [get_ports rst_n]
set_output_delay $io_delay -clock clk [all_outputs]

# The comparator is strobed on the falling edge and its decision settles a few ns after it, so cmp
# is timed from that edge and has half a period less than the other inputs.
set_input_delay $io_delay -clock clk -clock_fall [get_ports cmp]

# 5% on-chip variation at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
