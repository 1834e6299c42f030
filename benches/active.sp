active: VDD current with the channel awake
.include spice/tia.spice
.include benches/lib/sense.inc
.include benches/lib/seq.inc
.include benches/lib/supplies.inc
.include benches/lib/trim_pins.inc
.include benches/lib/host.inc
.param code=16 iin=0.25u

* EN AND RANGE
ven en_level 0 pwl(0 0 5u 0 5.005u {vddl})
vrange range_level 0 pwl(0 0 45u 0 45.005u {vddl})

* CHANNEL
xdut vdd vddl 0 in out vref ibias trim0 trim1 trim2 trim3 trim4 bias_en amp_en sel_lo sel_hi amp_ok tia
cadc out 0 20p

* SENSE SOURCE
* 0.25 uA in 500 kOhm, then 0.7 uA in 3.9 MOhm (OUT near 2.9 V), where the
* clamped idle 500 kOhm branch also draws from OUT.
iref refsupply ref pwl(0 {iin} 45u {iin} 45.05u 0.7u)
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
save i(vdd) v(ready)
tran 0.1u 85u
meas tran ready_lo avg v(ready) from=40u to=45u
meas tran ready_hi avg v(ready) from=80u to=85u
meas tran idd_lo avg i(vdd) from=40u to=45u
meas tran idd_hi avg i(vdd) from=80u to=85u
let idd_500k_ua = -idd_lo*1e6
let idd_3m9_ua = -idd_hi*1e6
let idd_ua = max(idd_500k_ua, idd_3m9_ua)
let ready_high = min(ready_lo, ready_hi) gt 0.6
echo "idd_500k_ua = $&idd_500k_ua"
echo "idd_3m9_ua = $&idd_3m9_ua"
echo "idd_ua = $&idd_ua"
echo "ready_high = $&ready_high"
.endc
.end
