startup: supplies ramped from 0 V in reset, then VDD lost and ramped late with EN high
.include spice/tia.spice
.include benches/lib/sense.inc
.include benches/lib/seq.inc
.include benches/lib/references.inc
.include benches/lib/trim_pins.inc
.include benches/lib/host_pins.inc
.param code=16 iin=0.25u

* SUPPLY RAMPS
* Both supplies rise together in reset. VDD is then lost and comes back at 60 us,
* after the sequencer has left reset with EN high.
vdd vdd 0 pwl(0 0 10u {vdd} 30u {vdd} 32u 0 60u 0 70u {vdd})
vddl vddl 0 pwl(0 0 10u {vddl})
vrefsupply refsupply 0 pwl(0 0 10u {vdd})

* HOST, CLOCK FROM THE END OF THE RAMP
vclk clk_level 0 pulse(0 {vddl} 10.5u 5n 5n 495n 1u)
vrst rst_level 0 pwl(0 0 35u 0 35.005u {vddl})
ven en_level 0 pwl(0 0 10u {vddl})
vrange range_level 0 {vddl}

* CHANNEL
xdut vdd vddl 0 in out vref ibias trim0 trim1 trim2 trim3 trim4 bias_en amp_en sel_lo sel_hi amp_ok tia
cadc out 0 20p

* OUTPUT HELD AT VDD/2 DURING THE RAMP
vforce force 0 pwl(0 0 10u {vdd/2})
vforcegate forcegate 0 pwl(0 1 28u 1 28.01u 0)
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
save v(out) v(ready) v(vdd) i(vforce)
tran 0.5u 110u
meas tran leak avg i(vforce) from=22u to=27u
meas tran ready_early max v(ready) from=32u to=70u
meas tran ready_end avg v(ready) from=105u to=110u
let out_leak_na = 1e9*abs(leak)
let ready_before_vdd = ready_early gt 0.6
let ready_after_vdd = ready_end gt 0.6
echo "out_leak_na = $&out_leak_na"
echo "ready_before_vdd = $&ready_before_vdd"
echo "ready_after_vdd = $&ready_after_vdd"
.endc
.end
