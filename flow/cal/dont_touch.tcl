# keep the CLK buffer and its input net as written
set_dont_touch [get_cells osc_buffer]
set_dont_touch [get_nets osc_pin]
