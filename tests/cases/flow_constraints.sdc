###############################################################################
# Created by write_sdc
###############################################################################
current_design tyrvik_logic
create_clock -name word_clk -period 4.0000 [get_ports {word_clk}]
set_false_path\
    -from [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
