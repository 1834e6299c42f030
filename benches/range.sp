range: range change both ways at a steady 0.5 uA
.include spice/tia.spice
.include benches/lib/sense.inc
.include benches/lib/seq.inc
.param code=16 iin=0.5u

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrefsupply refsupply 0 {vdd}
iibias refsupply ibias 10u
vvref vref_level 0 0.2
xvref vref vref_level static_pin

* TRIM CODE
vt0 t0_level 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1_level 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2_level 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3_level 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4_level 0 {vdd*(floor(code/16)-2*floor(code/32))}
xt0 trim0 t0_level static_pin
xt1 trim1 t1_level static_pin
xt2 trim2 t2_level static_pin
xt3 trim3 t3_level static_pin
xt4 trim4 t4_level static_pin

* HOST SIDE, 1 MHz CLOCK
vclk clk_level 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
vrst rst_level 0 pwl(0 0 2u 0 2.005u {vddl})
ven en_level 0 pwl(0 0 5u 0 5.005u {vddl})
vrange range_level 0 pwl(0 0 40u 0 40.005u {vddl} 100u {vddl} 100.005u 0)
xclk clk clk_level static_pin
xrst rst_n rst_level static_pin
xen en en_level static_pin
xrange range range_level static_pin
xseq vddl 0 clk rst_n en range amp_ok bias_en amp_en sel_lo sel_hi ready seq_harness

* CHANNEL
xdut vdd vddl 0 in out vref ibias trim0 trim1 trim2 trim3 trim4 bias_en amp_en sel_lo sel_hi amp_ok tia
cadc out 0 20p

* SENSE SOURCE
iref refsupply ref {iin}
xmirror source ref 0 sense_mirror
vsense in source 0
csource in 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(range) v(ready)
* 20 ns steps everywhere, so the gate edges are resolved
tran 20n 160u 0 20n
wrdata range.txt v(out)
* READY must fall as soon as the host changes RANGE, not when the state machine follows
meas tran ready_fall_up trig v(range) val=0.6 rise=1 targ v(ready) val=0.6 fall=1
meas tran ready_fall_down trig v(range) val=0.6 fall=1 targ v(ready) val=0.6 fall=2
let ready_fall_ns = 1e9*max(ready_fall_up, ready_fall_down)
echo "ready_fall_ns = $&ready_fall_ns"
.endc
.end
