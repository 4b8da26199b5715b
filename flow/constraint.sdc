# Stage logic constraints

# Sample clock, 10 MHz
create_clock -name clk -period 100 [get_ports clk]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drivers and loads
set selects [get_ports {fb[*] selp[*] seln[*] selcm[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n cal_start}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports {q[*]}]
set_load 0.015 $selects
set_load 0.010 [get_ports {code[*] trim[*] cal_sel[*] cal_done}]

# Clocked inputs
set_input_delay -clock clk -max 20 [get_ports {rst_n cal_start}]
set_input_delay -clock clk -min 0 [get_ports {rst_n cal_start}]

# The comparators decide a few ns after clk falls, and the decoder bound below counts from
# the decision itself, so q is referred to the falling edge with no delay of its own.
set_input_delay -clock clk -clock_fall 0 [get_ports {q[*]}]

# Clocked outputs
set_output_delay -clock clk -max 20 [get_ports {code[*] cal_done}]
set_output_delay -clock clk -min 0 [get_ports {code[*] cal_done}]

# Trims and cal_sel must settle before the comparators decide at clk fall.
set_output_delay -clock clk -max 50 [get_ports {trim[*] cal_sel[*]}]
set_output_delay -clock clk -min 0 [get_ports {trim[*] cal_sel[*]}]

# Decoder selects: combinational from the decision, valid within 1.5 ns
set_max_delay 1.5 -from [get_ports {q[*]}] -to $selects
