model channel: transimpedance of the transistor channel, two currents in each range
.include spice/tia.spice
.include benches/lib/sense.inc
.include benches/lib/supplies.inc
.include benches/lib/trim_pins.inc
.include benches/lib/enables.inc
.param code=16 range_hi=0 iin=1u
.include benches/lib/nodesets.inc

* RANGE
vlo lo_level 0 {vddl*(1-range_hi)}
vhi hi_level 0 {vddl*range_hi}
xsel_lo sel_lo lo_level static_pin
xsel_hi sel_hi hi_level static_pin

* CHANNEL
xdut vdd vddl 0 in out vref ibias trim0 trim1 trim2 trim3 trim4 bias_en amp_en sel_lo sel_hi amp_ok tia
cadc out 0 20p
xamp_ok_load amp_ok_buffer amp_ok vddl 0 sg13g2_buf_1

* SENSE SOURCE
* The upper currents keep OUT under 2.7 V with the resistance of slow, -40 C.
iref refsupply ref {iin}
xmirror source ref 0 sense_mirror
vsense in source 0
csource in 0 10p

* BIAS REFERENCE
xreference ibias refsupply bias_reference

.control
set num_threads=1
op
let out_low = v(out)
let in_low = i(vsense)
set out_low = "$&out_low"
set in_low = "$&in_low"
alterparam iin=4u
reset
op
let gain_500k_ohm = (v(out) - $out_low)/(i(vsense) - $in_low)
echo "gain_500k_ohm = $&gain_500k_ohm"

alterparam range_hi=1
alterparam iin=0.1u
reset
op
let out_low = v(out)
let in_low = i(vsense)
set out_low = "$&out_low"
set in_low = "$&in_low"
alterparam iin=0.5u
reset
op
let gain_3m9_ohm = (v(out) - $out_low)/(i(vsense) - $in_low)
echo "gain_3m9_ohm = $&gain_3m9_ohm"
.endc
.end
