vddgood_valid: time from the enable to a valid output, with VDD 50 mV above the sample's own rising threshold
.include benches/lib/sense.inc

* SUPPLIES
vsupply vdd 0 {vdd}
vddl vddl 0 {vddl}
vrefsupply refsupply 0 {vdd}
.include benches/lib/references.inc

* ENABLES AT VDD
* en steps up at 1 us with 1 ns edges, as bias_on does out of its level shifter. amp_on is
* held high, so ok shows the comparator's decision as soon as it is made.
vstep step 0 pwl(0 0 1u 0 1.001u 1)
ben en_level 0 v = v(vdd)*v(step)
xen en en_level static_pin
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

* THRESHOLD OF THIS SAMPLE
alter vstep pwl = [ 0 1 1 1 ]
dc vsupply 2.6 3.0 0.002
let fraction = v(ok)/v(vdd)
meas dc rising_v find v(vdd) when fraction=0.5 rise=1

* ENABLE EDGE
let supply = rising_v + 0.05
set supply = $&supply
alter vsupply dc = $supply
alter vstep pwl = [ 0 0 1u 0 1.001u 1 ]
tran 10n 4u
let half = $supply/2
meas tran valid_at when v(ok)=$&half rise=1
let valid_us = 1e6*(valid_at - 1u)
echo "valid_us = $&valid_us"
.endc
.end
