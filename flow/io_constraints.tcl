# Clock ports away from the rails' via stacks on the left and right edges
set_io_pin_constraint -pin_names {word_clk bus_clk data_clk} -region bottom:*
