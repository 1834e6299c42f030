* HOST PINS AND SEQUENCER
xclk clk clk_level static_pin
xrst rst_n rst_level static_pin
xen en en_level static_pin
xrange range range_level static_pin
xseq vddl 0 clk rst_n en range amp_ok bias_en amp_en sel_lo sel_hi ready seq_harness
