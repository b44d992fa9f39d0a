current_design tyrvik_logic
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -early -net_delay 0.9700
set_timing_derate -late -cell_delay 1.0600
set_timing_derate -late -net_delay 1.0500
set_timing_derate -early -cell_check 1.0000
