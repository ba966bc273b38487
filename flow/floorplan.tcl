# Kept through the flow's buffer removal, which would put the selector's flip-flops back on the clock port
set_dont_touch [get_cells selector_clock_buffer]
