no_ibias: channel enabled with VDD up and no current on IBIAS
.include spice/tia.spice
.include benches/lib/sense.inc
.include benches/lib/seq.inc
.include benches/lib/supplies.inc
.include benches/lib/trim_pins.inc
.include benches/lib/host.inc
.param code=16 iin=0.25u

* EN AND RANGE
ven en_level 0 pwl(0 0 5u 0 5.005u {vddl})
vrange range_level 0 {vddl}

* CHANNEL
xdut vdd vddl 0 in out vref ibias trim0 trim1 trim2 trim3 trim4 bias_en amp_en sel_lo sel_hi amp_ok tia
cadc out 0 20p

* SENSE SOURCE
iref refsupply ref {iin}
xmirror source ref 0 sense_mirror
vsense in source 0
csource in 0 10p

* BIAS REFERENCE, SWITCHED OFF
xreference ibias refsupply bias_reference current=0

* TOLERANCE
* Settling, currents and gains need a node to 0.1 %, so the configuration's reltol of 1e-4,
* kept for the offsets read from operating points, is relaxed here. doc/failures.rst compares
* the figures under both values at their worst corners.
.options reltol=1e-3

.control
set num_threads=1
save v(ready)
* With IBIAS present READY rises 20.5 us after EN, at 25.5 us.
tran 0.5u 40u
meas tran ready_max max v(ready) from=5u to=40u
let ready_without_ibias = ready_max gt 0.6
echo "ready_without_ibias = $&ready_without_ibias"
.endc
.end
