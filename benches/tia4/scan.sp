tia4 scan: four channels scanned by an ADC that converts whenever READY is high
.include spice/tia4.spice
.include benches/lib/sense.inc
.include benches/lib/seq4.inc
.include benches/lib/supplies.inc
.include benches/lib/host4.inc
.param code=16

* SEQUENCE
* SCAN is high from reset, so the sequencer wakes channel 0 at EN and steps on each DONE.
ven en_level 0 pwl(0 0 3u 0 3.005u {vddl})
vch0 ch0_level 0 0
vch1 ch1_level 0 0
vscan scan_level 0 {vddl}
vrange0 range0_level 0 {vddl}
vrange1 range1_level 0 {vddl}
vrange2 range2_level 0 0
vrange3 range3_level 0 {vddl}

* SENSE CURRENTS
iref0 refsupply ref0 0.5u
iref1 refsupply ref1 10n
iref2 refsupply ref2 2u
iref3 refsupply ref3 0.1u

* ADC
* A conversion takes 5 us from READY's rise. DONE falls 20 ns after READY has, which is the
* shortest pulse that the sequencer must catch.
aready [ready] [ready_digital] adc_input
aconvert ready_digital done_digital adc_conversion
adone [done_digital] [done_level] adc_output
.model adc_input adc_bridge in_low={0.5*vddl} in_high={0.5*vddl}
.model adc_conversion d_buffer rise_delay=5u fall_delay=20n
.model adc_output dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n

* TOLERANCE
.options reltol=5e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(ready) v(ready_ch0) v(ready_ch1) v(done) v(xdut.amp0) v(xdut.amp1) v(xdut.amp2) v(xdut.amp3)
tran 0.25u 112u
wrdata scan.txt v(out) v(ready) v(ready_ch0) v(ready_ch1) v(done) v(xdut.amp0) v(xdut.amp1) v(xdut.amp2) v(xdut.amp3)
.endc
.end
