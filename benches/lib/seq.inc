* SEQUENCER HARNESS
* rtl/seq.sv runs in Icarus through d_cosim. Every output leaves through a kit
* buffer on VDDL, so the level shifters see a real 1.2 V driver.
* The input bridge has one threshold: a band lets the clock pass through X,
* and Icarus counts both 0-X and X-1 as rising edges.
.subckt seq_harness vddl vss clk rst_n en range amp_ok bias_en amp_en sel_lo sel_hi ready
aread [clk rst_n en range amp_ok] [dclk drst den drange dok] seq_read
alogic [dclk drst den drange dok] [dbias damp dlo dhi drdy] seq_logic
adrive [dbias damp dlo dhi drdy] [abias aamp alo ahi ardy] seq_drive
xbias bias_en abias vddl vss sg13g2_buf_1
xamp amp_en aamp vddl vss sg13g2_buf_1
xlo sel_lo alo vddl vss sg13g2_buf_1
xhi sel_hi ahi vddl vss sg13g2_buf_1
xrdy ready ardy vddl vss sg13g2_buf_1
.model seq_read adc_bridge in_low={0.5*vddl} in_high={0.5*vddl}
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]
.model seq_drive dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n
.ends seq_harness
