active: VDD current with the channel awake
.include spice/tia.spice
.include benches/lib/sense.inc
.include benches/lib/seq.inc
.param code=16 iin=0.25u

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
vrange range_level 0 0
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
save i(vdd) v(ready)
tran 20n 45u
meas tran ready_level avg v(ready) from=40u to=45u
meas tran idd avg i(vdd) from=40u to=45u
let idd_ua = -idd*1e6
let ready_high = ready_level gt 0.6
echo "idd_ua = $&idd_ua"
echo "ready_high = $&ready_high"
.endc
.end
