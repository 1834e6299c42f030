* HOST CLOCK AND RESET
vclk clk_level 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
vrst rst_level 0 pwl(0 0 2u 0 2.005u {vddl})

* HOST PINS
* The deck sets en_level, ch0_level, ch1_level, scan_level, done_level and range0_level to range3_level.
xclk clk clk_level static_pin
xrst rst_n rst_level static_pin
xen en en_level static_pin
xch0 ch0 ch0_level static_pin
xch1 ch1 ch1_level static_pin
xscan scan scan_level static_pin
xdone done done_level static_pin
xrange0 range0 range0_level static_pin
xrange1 range1 range1_level static_pin
xrange2 range2 range2_level static_pin
xrange3 range3 range3_level static_pin

* TRIM PINS
* Every channel at the code parameter.
.include trim_code.inc
xt0_0 trim0_0 t0 static_pin
xt0_1 trim0_1 t1 static_pin
xt0_2 trim0_2 t2 static_pin
xt0_3 trim0_3 t3 static_pin
xt0_4 trim0_4 t4 static_pin
xt1_0 trim1_0 t0 static_pin
xt1_1 trim1_1 t1 static_pin
xt1_2 trim1_2 t2 static_pin
xt1_3 trim1_3 t3 static_pin
xt1_4 trim1_4 t4 static_pin
xt2_0 trim2_0 t0 static_pin
xt2_1 trim2_1 t1 static_pin
xt2_2 trim2_2 t2 static_pin
xt2_3 trim2_3 t3 static_pin
xt2_4 trim2_4 t4 static_pin
xt3_0 trim3_0 t0 static_pin
xt3_1 trim3_1 t1 static_pin
xt3_2 trim3_2 t2 static_pin
xt3_3 trim3_3 t3 static_pin
xt3_4 trim3_4 t4 static_pin

* MACRO
xdut vdd vddl 0 out vref ibias clk rst_n en ch0 ch1 scan done ready ready_ch0 ready_ch1
+ in0 in1 in2 in3 range0 range1 range2 range3
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 tia4
cadc out 0 20p

* SENSE SOURCES
* One regulator sense path per channel. The deck drives ref0 to ref3 from refsupply.
xmirror0 source0 ref0 0 sense_mirror
vsense0 in0 source0 0
csource0 in0 0 10p
xmirror1 source1 ref1 0 sense_mirror
vsense1 in1 source1 0
csource1 in1 0 10p
xmirror2 source2 ref2 0 sense_mirror
vsense2 in2 source2 0
csource2 in2 0 10p
xmirror3 source3 ref3 0 sense_mirror
vsense3 in3 source3 0
csource3 in3 0 10p

* BIAS REFERENCE
xreference ibias refsupply bias_reference
