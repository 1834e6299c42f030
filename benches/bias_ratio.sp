bias_ratio: every bias output into a fixed voltage, against its share of IBIAS
.include benches/lib/sense.inc
.include benches/lib/supplies.inc

* ENABLE
venable enable_level 0 {vdd}
xenable en enable_level static_pin

* BIAS
xbias vdd 0 ibias en itail isink icasp icasn iabp iabn idac bias

* OUTPUT LEVELS
* Each output is held at the voltage that the op-amp presents at the run's corner. The levels come from
* an operating point of the trim deck with every leaf extracted, at zero input in the 500 kOhm range
* with code 16. The deck knows its corner only by its supply (slow 3.0 V, tt 3.3 V, fast 3.6 V).
.func corner(typical, slow, fast) {vdd < 3.15 ? slow : (vdd > 3.45 ? fast : typical)}
vitail itail 0 {corner(2.357, 1.965, 2.783)}
vicasp icasp 0 {corner(1.930, 1.591, 2.271)}
viabp iabp 0 {corner(1.174, 0.627, 1.801)}
vidac idac 0 {corner(2.397, 2.002, 2.829)}
visink isink 0 {corner(0.810, 0.897, 0.696)}
vicasn icasn 0 {corner(1.180, 1.235, 1.132)}
viabn iabn 0 {corner(1.791, 1.941, 1.595)}

* BIAS REFERENCE
* The ratios divide by the current measured into IBIAS, not the reference's programmed 10 uA.
xreference reference_out refsupply bias_reference
vibias reference_out ibias 0

.control
set num_threads=1
save i(vitail) i(vicasp) i(viabp) i(vidac) i(visink) i(vicasn) i(viabn) i(vibias)
op
* units of IBIAS/8, 1.25 uA at 10 uA
let unit = i(vibias)/8
let ratio = vector(7)
let ratio[0] = -i(vitail)/(2*unit)
let ratio[1] = -i(vicasp)/(2*unit)
let ratio[2] = -i(viabp)/(4*unit)
let ratio[3] = -i(vidac)/unit
let ratio[4] = i(visink)/(2*unit)
let ratio[5] = i(vicasn)/(2*unit)
let ratio[6] = i(viabn)/(4*unit)
print ratio
let bias_ratio_error_pct = 100*vecmax(abs(ratio - 1))
echo "bias_ratio_error_pct = $&bias_ratio_error_pct"
.endc
.end
