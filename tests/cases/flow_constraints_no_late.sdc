current_design tyrvik_logic
set_timing_derate -early 0.9500
