* FOUR-CHANNEL SEQUENCER HARNESS
* rtl/seq4.sv runs in Icarus through d_cosim, behind the scalar ports of
* benches/lib/seq4_cosim.sv. Every output that enters a channel leaves through a
* kit buffer on VDDL, as in seq.inc, and READY with its tag goes straight to the bench.
.subckt seq4 vddl vss clk rst_n en ch0 ch1 range0 range1 range2 range3 scan done ok0 ok1 ok2 ok3
+ bias0 bias1 bias2 bias3 amp0 amp1 amp2 amp3 lo0 lo1 lo2 lo3 hi0 hi1 hi2 hi3
+ ready ready_ch0 ready_ch1
aread [clk rst_n en ch0 ch1 range0 range1 range2 range3 scan done ok0 ok1 ok2 ok3]
+ [dclk drst den dch0 dch1 drange0 drange1 drange2 drange3 dscan ddone dok0 dok1 dok2 dok3] seq4_read
alogic [dclk drst den dch0 dch1 drange0 drange1 drange2 drange3 dscan ddone dok0 dok1 dok2 dok3]
+ [dbias0 dbias1 dbias2 dbias3 damp0 damp1 damp2 damp3 dlo0 dlo1 dlo2 dlo3 dhi0 dhi1 dhi2 dhi3
+ ready_d ready_ch0_d ready_ch1_d] seq4_logic
adrive [dbias0 dbias1 dbias2 dbias3 damp0 damp1 damp2 damp3 dlo0 dlo1 dlo2 dlo3 dhi0 dhi1 dhi2 dhi3
+ ready_d ready_ch0_d ready_ch1_d]
+ [abias0 abias1 abias2 abias3 aamp0 aamp1 aamp2 aamp3 alo0 alo1 alo2 alo3 ahi0 ahi1 ahi2 ahi3
+ ready ready_ch0 ready_ch1] seq4_drive
xbias0 bias0 abias0 vddl vss sg13g2_buf_1
xbias1 bias1 abias1 vddl vss sg13g2_buf_1
xbias2 bias2 abias2 vddl vss sg13g2_buf_1
xbias3 bias3 abias3 vddl vss sg13g2_buf_1
xamp0 amp0 aamp0 vddl vss sg13g2_buf_1
xamp1 amp1 aamp1 vddl vss sg13g2_buf_1
xamp2 amp2 aamp2 vddl vss sg13g2_buf_1
xamp3 amp3 aamp3 vddl vss sg13g2_buf_1
xlo0 lo0 alo0 vddl vss sg13g2_buf_1
xlo1 lo1 alo1 vddl vss sg13g2_buf_1
xlo2 lo2 alo2 vddl vss sg13g2_buf_1
xlo3 lo3 alo3 vddl vss sg13g2_buf_1
xhi0 hi0 ahi0 vddl vss sg13g2_buf_1
xhi1 hi1 ahi1 vddl vss sg13g2_buf_1
xhi2 hi2 ahi2 vddl vss sg13g2_buf_1
xhi3 hi3 ahi3 vddl vss sg13g2_buf_1
.model seq4_read adc_bridge in_low={0.5*vddl} in_high={0.5*vddl}
.model seq4_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq4.vvp"]
.model seq4_drive dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n
.ends seq4
