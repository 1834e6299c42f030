current_design seq

# The flow takes the target for ABC from a line that sets clk_period
set clk_period 1000.0
set output_budget [expr {0.2 * $clk_period}]  ;# clock edge to output
set async_bound 20.0                            ;# port to first synchroniser stage

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT ENVIRONMENT
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]  ;# buffer ahead of a level shifter, and its wire

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# OUTPUTS
# The level shifters on the analog side have no clock. A zero output delay
# keeps every output a clocked port with its hold check, and the max delay
# bounds it from the clock edge. The path from range_hi to ready has no
# register and takes the input bound below, because an exception from a port
# outranks one to a port.
set_output_delay 0.0 -clock clk [all_outputs]
set_max_delay $output_budget -to [all_outputs]

# ASYNCHRONOUS INPUTS
set async_inputs [get_ports {rst_n en range_hi amp_ok}]
set_input_delay 0.0 -clock clk $async_inputs

# The inputs change at any time and are sampled by synchronisers, so only the
# wire up to the first stage is bounded and hold is never checked. rst_n is
# released without a synchroniser. This is safe on any edge, because in OFF
# every register except a first stage loads its own reset value.
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
