bias_ratio: every bias output into a fixed voltage, against its share of IBIAS
.include benches/lib/sense.inc
.include benches/lib/supplies.inc

* ENABLE
venable enable_level 0 {vdd}
xenable en enable_level static_pin

* BIAS
xbias vdd 0 ibias en itail isink icasp icasn iabp iabn idac bias

* OUTPUT LEVELS
* The op-amp's operating point at tt, with the nodes that follow VDD kept below it.
vitail itail 0 {vdd-0.95}
vicasp icasp 0 {vdd-1.35}
viabp iabp 0 1.2
vidac idac 0 {vdd-0.9}
visink isink 0 0.8
vicasn icasn 0 1.2
viabn iabn 0 1.75

* BIAS REFERENCE
xreference ibias refsupply bias_reference

.control
set num_threads=1
save i(vitail) i(vicasp) i(viabp) i(vidac) i(visink) i(vicasn) i(viabn)
op
* units of 1.25 uA, with IBIAS at 8 units
let ratio = vector(7)
let ratio[0] = -i(vitail)/2.5u
let ratio[1] = -i(vicasp)/2.5u
let ratio[2] = -i(viabp)/5u
let ratio[3] = -i(vidac)/1.25u
let ratio[4] = i(visink)/2.5u
let ratio[5] = i(vicasn)/2.5u
let ratio[6] = i(viabn)/5u
print ratio
let bias_ratio_error_pct = 100*vecmax(abs(ratio - 1))
echo "bias_ratio_error_pct = $&bias_ratio_error_pct"
.endc
.end
