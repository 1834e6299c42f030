powerdown: VDD current and output leakage after the channel is put down
.include spice/tia.spice
.include benches/lib/sense.inc
.include benches/lib/seq.inc
.include benches/lib/supplies.inc
.include benches/lib/trim_pins.inc
.include benches/lib/host.inc
.param code=16 iin=0.25u

* EN AND RANGE
ven en_level 0 pwl(0 0 4u 0 4.005u {vddl} 35u {vddl} 35.005u 0)
vrange range_level 0 0

* CHANNEL
xdut vdd vddl 0 in out vref ibias trim0 trim1 trim2 trim3 trim4 bias_en amp_en sel_lo sel_hi amp_ok tia
cadc out 0 20p

* OUTPUT FORCED ONCE DOWN
* Another channel on the shared ADC line holds OUT at 0 V, VDD/2 and VDD.
vforce force 0 pwl(0 0 70u 0 72u {vdd/2} 100u {vdd/2} 102u {vdd} 130u {vdd})
vforcegate forcegate 0 pwl(0 0 40u 0 40.01u 1)
sforce out force forcegate 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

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
save i(vdd) i(vforce) v(ready)
tran 0.5u 130u
meas tran ready_down avg v(ready) from=60u to=70u
meas tran idd_0 avg i(vdd) from=65u to=70u
meas tran idd_half avg i(vdd) from=95u to=100u
meas tran idd_top avg i(vdd) from=125u to=130u
meas tran leak_0 avg i(vforce) from=65u to=70u
meas tran leak_half avg i(vforce) from=95u to=100u
meas tran leak_top avg i(vforce) from=125u to=130u
let idd_na = 1e9*max(max(abs(idd_0), abs(idd_half)), abs(idd_top))
let out_leak_na = 1e9*max(max(abs(leak_0), abs(leak_half)), abs(leak_top))
let ready_low = ready_down lt 0.6
echo "idd_na = $&idd_na"
echo "out_leak_na = $&out_leak_na"
echo "ready_low = $&ready_low"
.endc
.end
