trimrange: offset at the bottom, middle and top trim codes
.include spice/tia.spice
.include benches/lib/sense.inc
.include benches/lib/supplies.inc
.include benches/lib/trim_pins.inc
.include benches/lib/enables.inc
.param code=16 range_hi=0
.include benches/lib/nodesets.inc

* 500 kOHM RANGE
xsel_lo sel_lo high static_pin
xsel_hi sel_hi 0 static_pin

* CHANNEL
xdut vdd vddl 0 in out vref ibias trim0 trim1 trim2 trim3 trim4 bias_en amp_en sel_lo sel_hi amp_ok tia
cadc out 0 20p
xamp_ok_load amp_ok_buffer amp_ok vddl 0 sg13g2_buf_1

* SENSE SOURCE, ZERO INPUT
xmirror source ref 0 sense_mirror
rref ref 0 1g
vsense in source 0
csource in 0 10p

* BIAS REFERENCE
xreference ibias refsupply bias_reference

.control
set num_threads=1
op
let offset = v(out) - v(vref)
set offset_middle = "$&offset"
alterparam code=0
reset
op
let offset = v(out) - v(vref)
set offset_bottom = "$&offset"
alterparam code=31
reset
op
let offset = v(out) - v(vref)
let offset_top = offset
let offset_middle = $offset_middle
let offset_bottom = $offset_bottom
let span_up_mv = 1e3*abs(offset_top - offset_middle)
let span_down_mv = 1e3*abs(offset_bottom - offset_middle)
let offset_middle_mv = 1e3*offset_middle
let code_step_mv = 1e3*(offset_top - offset_bottom)/31
echo "offset_middle_mv = $&offset_middle_mv"
echo "code_step_mv = $&code_step_mv"
echo "span_up_mv = $&span_up_mv"
echo "span_down_mv = $&span_down_mv"
.endc
.end
