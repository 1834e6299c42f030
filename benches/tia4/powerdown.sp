tia4 powerdown: VDD current of the four channels after channel 0 has woken and EN has fallen, IBIAS applied
.include spice/tia4.spice
.include benches/lib/sense.inc
.include benches/lib/seq4.inc
.include benches/lib/supplies.inc
.include benches/lib/host4.inc
.param code=16

* SEQUENCE
ven en_level 0 pwl(0 0 3u 0 3.005u {vddl} 28u {vddl} 28.005u 0)
vch0 ch0_level 0 0
vch1 ch1_level 0 0
vscan scan_level 0 0
vdone done_level 0 0
vrange0 range0_level 0 {vddl}
vrange1 range1_level 0 {vddl}
vrange2 range2_level 0 {vddl}
vrange3 range3_level 0 {vddl}

* SENSE CURRENTS
iref0 refsupply ref0 0.5u
iref1 refsupply ref1 10n
iref2 refsupply ref2 0.25u
iref3 refsupply ref3 5u

* TOLERANCE
.options reltol=1e-3

.control
set num_threads=1
save i(vdd) v(ready) v(ibias)
tran 0.5u 45u
meas tran idd_down avg i(vdd) from=40u to=45u
meas tran ready_down max v(ready) from=40u to=45u
meas tran ibias_down avg v(ibias) from=40u to=45u
let idd_na = 1e9*abs(idd_down)
let ready_low = ready_down lt 0.6
let ibias_mv = 1e3*ibias_down
echo "idd_na = $&idd_na"
echo "ready_low = $&ready_low"
echo "ibias_mv = $&ibias_mv"
.endc
.end
