# pzcal timing at the 10 MHz bench clock
current_design pzcal

create_clock -name clk -period 100 [get_ports clk]

# The comparator output clocks the edge-capture flop alone. Its period only bounds the
# recovery check of the clear, which the synchroniser covers anyway.
create_clock -name cmp -period 100 [get_ports cmp]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_input_delay 20 -clock clk [get_ports rst_n]
set_output_delay 20 -clock clk [get_ports {code[*] az cal hyst done}]
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {clk rst_n cmp}]
set_load 0.01 [all_outputs]

# The edge flag and its clear cross between cmp and clk through the synchroniser, so
# they keep only a short bound and no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_clocks cmp] -to [get_clocks clk]
set_max_delay 10 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks cmp]
set_false_path -hold -from [get_clocks cmp] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks cmp]
