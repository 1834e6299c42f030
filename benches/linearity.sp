linearity: 500 kOhm range, OUT from 0.2 V to VDD - 0.2 V
.include spice/tia.spice
.include benches/lib/sense.inc
.param code=16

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

* ENABLES HELD FROM VDDL THROUGH THE LEVEL SHIFTERS
vhigh high 0 {vddl}
xbias_en bias_en high static_pin
xamp_en amp_en high static_pin
xsel_lo sel_lo high static_pin
xsel_hi sel_hi 0 static_pin

* CHANNEL
xdut vdd vddl 0 in out vref ibias trim0 trim1 trim2 trim3 trim4 bias_en amp_en sel_lo sel_hi amp_ok tia
cadc out 0 20p
xamp_ok_load amp_ok_buffer amp_ok vddl 0 sg13g2_buf_1

* SENSE SOURCE
iref refsupply ref 0
xmirror source ref 0 sense_mirror
vsense in source 0
csource in 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vsense)
dc iref 0 10u 25n
wrdata linearity.txt i(vsense) v(out)
.endc
.end
