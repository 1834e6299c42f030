nodesets: channel operating point at zero input with static enables
.include spice/tia.spice
.include benches/lib/sense.inc
.include benches/lib/supplies.inc
.include benches/lib/trim_pins.inc
.include benches/lib/enables.inc
.param code=16 range_hi=0

* RANGE
vlo lo_level 0 {vddl*(1-range_hi)}
vhi hi_level 0 {vddl*range_hi}
xsel_lo sel_lo lo_level static_pin
xsel_hi sel_hi hi_level static_pin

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
print all > nodes.txt
let offset_mv = 1e3*(v(out) - v(vref))
echo "offset_mv = $&offset_mv"
.endc
.end
