vddgood_threshold: rising and falling VDD thresholds and their hysteresis, from DC sweeps
.include benches/lib/sense.inc

* SUPPLIES
* VDD is swept. The reference and VDDL stay at the corner's levels.
vsupply vdd 0 {vdd}
vddl vddl 0 {vddl}
vrefsupply refsupply 0 {vdd}
.include benches/lib/references.inc

* ENABLES AT VDD
xen en vdd static_pin
xamp amp_on vdd static_pin

* DETECTOR, ITS BIAS AND ITS LOAD
xbias vdd 0 ibias en itail isink icasp icasn iabp iabn idac bias
xdut vdd 0 vref ibias en amp_on ok vddgood
xshift vdd vddl 0 ok amp_ok downshift
cwire ok 0 10f

* BIAS REFERENCE
xreference ibias refsupply bias_reference

.control
set num_threads=1
save v(vdd) v(ok)
dc vsupply 2.3 3.2 0.002
let fraction = v(ok)/v(vdd)
meas dc rising find v(vdd) when fraction=0.5 rise=1
echo "rising_v = $&rising"
dc vsupply 3.2 2.3 -0.002
let fraction = v(ok)/v(vdd)
meas dc falling find v(vdd) when fraction=0.5 fall=1
let hysteresis_mv = 1000*(dc1.rising - falling)
echo "falling_v = $&falling"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
