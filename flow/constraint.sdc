# Start-up search: clk at 10 MHz, strobe and cmp sampled on the falling edge

current_design cal_search

create_clock -name clk -period 100 [get_ports clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The strobe rises 70 ns after a falling clk edge and falls 40 ns after the next one.
set_input_delay {*}$outside -clock_fall -max 70 [get_ports strobe]
set_input_delay {*}$outside -clock_fall -min 40 [get_ports strobe]

# cmp moves only after the strobe rises. We give the comparator 20 ns, and it took under 12 ns at
# ss, 1.08 V and 125 C.
set_input_delay {*}$outside -clock_fall -max 90 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 70 [get_ports cmp]

# The code and cal must settle 30 ns after the deciding edge, 20 ns ahead of the next row.
set_output_delay {*}$outside -clock_fall -max 70 [all_outputs]
set_output_delay {*}$outside -clock_fall -min 0 [all_outputs]

# rst_n is released at a row start, with a rising clk edge, so it is asynchronous to the counter.
# It must reach every register within 10 ns, well ahead of the first falling edge 50 ns later.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
