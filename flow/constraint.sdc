current_design kahtra_counter

create_clock -name osc_t -period 20 [get_ports clk]

# asynchronous inputs
# win and rst_n come from the tester with no relation to osc_t, yet a false path
# would leave them untimed. The input delay keeps hold and removal checks on the
# first synchroniser stage, and set_max_delay bounds the wire into it.
set async_inputs [get_ports {win rst_n}]
set_input_delay 2 -clock osc_t $async_inputs
set_max_delay 6 -from $async_inputs

# the tester reads count after the window closes
set_output_delay 4 -clock osc_t [get_ports {count[*]}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
