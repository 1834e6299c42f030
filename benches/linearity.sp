linearity: 500 kOhm range, OUT from 0.2 V to VDD - 0.2 V
.include spice/tia.spice
.include benches/lib/sense.inc
.include benches/lib/supplies.inc
.include benches/lib/trim_pins.inc
.include benches/lib/enables.inc
.param code=16

* 500 kOHM RANGE
xsel_lo sel_lo high static_pin
xsel_hi sel_hi 0 static_pin

* 3.9 MOHM RANGE FOR THE SECOND SWEEP
* Two current sources overdrive the select pins through their 1 kOhm, so the
* first sweep runs on exactly the netlist above (the sources are open at 0 A).
.param sweep_3m9=0
.param range_hi={sweep_3m9}
.include benches/lib/nodesets.inc
iforce_lo sel_lo 0 {sweep_3m9*vddl/1e3}
iforce_hi 0 sel_hi {sweep_3m9*vddl/1e3}

* CHANNEL
xdut vdd vddl 0 in out vref ibias trim0 trim1 trim2 trim3 trim4 bias_en amp_en sel_lo sel_hi amp_ok tia
cadc out 0 20p
xamp_ok_load amp_ok_buffer amp_ok vddl 0 sg13g2_buf_1

* SENSE SOURCE
iref refsupply ref 0
xmirror source ref 0 sense_mirror
vsense in source 0
csource in 0 10p

* BIAS REFERENCE
xreference ibias refsupply bias_reference

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vsense)
dc iref 0 10u 50n
wrdata linearity.txt i(vsense) v(out)
alterparam sweep_3m9=1
reset
dc iref 0 1.2u 6n
wrdata linearity_3m9.txt i(vsense) v(out)
.endc
.end
