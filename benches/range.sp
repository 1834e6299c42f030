range: range change both ways at a steady 0.5 uA
.include spice/tia.spice
.include benches/lib/sense.inc
.include benches/lib/seq.inc
.include benches/lib/supplies.inc
.include benches/lib/trim_pins.inc
.include benches/lib/host.inc
.param code=16 iin=0.5u

* EN AND RANGE
ven en_level 0 pwl(0 0 5u 0 5.005u {vddl})
vrange range_level 0 pwl(0 0 30u 0 30.005u {vddl} 65u {vddl} 65.005u 0)

* CHANNEL
xdut vdd vddl 0 in out vref ibias trim0 trim1 trim2 trim3 trim4 bias_en amp_en sel_lo sel_hi amp_ok tia
cadc out 0 20p

* SENSE SOURCE
iref refsupply ref {iin}
xmirror source ref 0 sense_mirror
vsense in source 0
csource in 0 10p

* BIAS REFERENCE
xreference ibias refsupply bias_reference

* TOLERANCE
* Settling, currents and gains need a node to 0.1 %, so the configuration's reltol of 1e-4,
* kept for the offsets read from operating points, is relaxed here. doc/failures.rst compares
* the figures under both values at their worst corners.
.options reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(range) v(ready)
* No largest step: the time-step control already follows the dip at each gate edge, and
* a 20 ns limit over the whole record moved the least rail distance by under 10 uV.
tran 0.25u 100u
wrdata range.txt v(out) v(ready)
* READY must fall as soon as the host changes RANGE, not when the state machine follows
meas tran ready_fall_up trig v(range) val=0.6 rise=1 targ v(ready) val=0.6 fall=1
meas tran ready_fall_down trig v(range) val=0.6 fall=1 targ v(ready) val=0.6 fall=2
let ready_fall_ns = 1e9*max(ready_fall_up, ready_fall_down)
echo "ready_fall_ns = $&ready_fall_ns"
.endc
.end
