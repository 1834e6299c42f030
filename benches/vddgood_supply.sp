vddgood_supply: detector current awake and in power-down, and its output on sweeps from VDD = 0 with and without IBIAS
.include benches/lib/sense.inc

* SUPPLIES
* The detector has its own source, so that i(vdetector) is its current alone.
vsupply vdd 0 {vdd}
vdetector vdd_detector vdd 0
vddl vddl 0 {vddl}
vrefsupply refsupply 0 {vdd}
.include benches/lib/references.inc

* ENABLES AT VDD
* en follows VDD, as a level-shifted bias_on does.
een en_level 0 vdd 0 1
xen en en_level static_pin
xamp amp_on vdd static_pin

* DETECTOR, ITS BIAS AND ITS LOAD
xbias vdd 0 ibias en itail isink icasp icasn iabp iabn idac bias
xdut vdd_detector 0 vref ibias en amp_on ok vddgood
xshift vdd vddl 0 ok amp_ok downshift
cwire ok 0 10f

* BIAS REFERENCE
xreference ibias refsupply bias_reference

.control
set num_threads=1
save v(vdd) v(ok) i(vdetector)

* CURRENT
op
let awake_ua = -1e6*i(vdetector)
echo "awake_ua = $&awake_ua"
alter @een[gain] = 0
op
let powerdown_na = -1e9*i(vdetector)
echo "powerdown_na = $&powerdown_na"
alter @een[gain] = 1

* SWEEP FROM VDD = 0
dc vsupply 0 2.65 0.01
meas dc ok_below_threshold_v max v(ok)

* SWEEP WITHOUT IBIAS
* Up to the highest corner's VDD at every corner.
* The reference's program current is set to 0, so the pin sees only leakage.
alter @i.xreference.iprogram[dc] = 0
dc vsupply 0 3.6 0.01
meas dc ok_without_ibias_v max v(ok)
.endc
.end
