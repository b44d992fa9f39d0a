current_design tyrvik_logic
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -late -cell_delay 1.1000 [get_cells {widen.half_clock_buffer}]
