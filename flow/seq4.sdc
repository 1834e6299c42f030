current_design seq4

# The flow takes the target for ABC from a line that sets clk_period
set clk_period 1000.0
set output_budget [expr {0.2 * $clk_period}]  ;# clock edge to output
set async_bound 20.0                            ;# port to first synchroniser stage
set done_pulse 20.0                             ;# shortest DONE pulse from the ADC

# CLOCKS
# DONE clocks the capture flop alone. Its clock has the shortest pulse high and
# low, which bounds the flop's path from its own output back to its input.
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name done -period [expr {2 * $done_pulse}] [get_ports done]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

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
# bounds it from the clock edge. The paths from range_hi, ch and scan to ready
# have no register and take the input bound below, because an exception from a
# port outranks one to a port.
set_output_delay 0.0 -clock clk [all_outputs]
set_max_delay $output_budget -to [all_outputs]

# ASYNCHRONOUS INPUTS
set async_inputs [get_ports {rst_n en ch[*] scan range_hi[*] amp_ok[*]}]
set_input_delay 0.0 -clock clk $async_inputs

# The inputs change at any time and are sampled by synchronisers, so only the
# wire up to the first stage is bounded and hold is never checked. rst_n is
# released without a synchroniser. This is safe on any edge, because in OFF
# every register except a first stage loads its own reset value.
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# DONE CAPTURE
# DONE rises at any time against CLK. The capture flop's output is sampled by
# a two-flop synchroniser, so its paths into clk are bounded as a wire and hold
# is never checked on them. The path from the flop to ready takes the output
# bound above, because an exception to a port outranks one to a clock.
set_max_delay $async_bound -ignore_clock_latency -from [get_clocks done] -to [get_clocks clk]
set_false_path -hold -from [get_clocks done] -to [get_clocks clk]

# The arming by READY and the clear from done_clear come from CLK and change
# at any time against DONE. Both only need to arrive within a clock, so they
# are bounded as a wire, and hold and removal are never checked. A DONE edge
# that meets the arming leaves the flop set or clear, and the synchroniser
# takes whichever it settles to. One that meets the release of the clear sets
# nothing, because the flop is not armed then (READY is low, or scan mode has
# been left) and its input holds the cleared value.
set_max_delay $async_bound -ignore_clock_latency -from [get_clocks clk] -to [get_clocks done]
set_false_path -hold -from [get_clocks clk] -to [get_clocks done]
