tia4 switch: channel changes between 10 nA and 0.5 uA in 3.9 MOhm, an idle input step, and a lone channel beside
.include spice/tia4.spice
.include benches/lib/sense.inc
.include benches/lib/seq4.inc
.include benches/lib/supplies.inc
.include benches/lib/host4.inc
.param code=16

* SEQUENCE
* CH selects channel 1 (10 nA) from EN, channel 0 (0.5 uA) at 50 us and channel 1 again at
* 80 us. Channel 2's input steps from 0 to 5 uA at 40 us, while channel 1 has been settled for
* 15 us, so its OUT has no settling of its own left in the window.
ven en_level 0 pwl(0 0 3u 0 3.005u {vddl})
vch0 ch0_level 0 pwl(0 {vddl} 50u {vddl} 50.005u 0 80u 0 80.005u {vddl})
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
iref2 refsupply ref2 pwl(0 0 40u 0 40.1u 5u)
iref3 refsupply ref3 0.25u

* LONE CHANNEL
* The same macro on its own supply and reference, at channel 1's input, for the tail current
* of a channel that owns its IBIAS. Icarus runs one simulation per process, so its enables
* rise together at 5 us from a source of their own instead of a second sequencer.
vdd_lone vdd_lone 0 {vdd}
xlone vdd_lone vddl 0 in_lone out_lone vref ibias_lone trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ lone_on lone_on 0 lone_on lone_ok tia
cadc_lone out_lone 0 20p
vlone lone_level 0 pwl(0 0 5u 0 5.005u {vddl})
xlone_on lone_on lone_level static_pin
iref_lone refsupply ref_lone 10n
xmirror_lone source_lone ref_lone 0 sense_mirror
vsense_lone in_lone source_lone 0
csource_lone in_lone 0 10p
xreference_lone ibias_lone refsupply bias_reference

* TOLERANCE
* As the wake deck, whose settling this bench repeats.
.options reltol=5e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(ready) v(ready_ch0) v(ready_ch1) v(xdut.amp0) v(xdut.amp1) i(vdd) TAIL_SAVES
tran 0.25u 110u
let tail_dut = TAIL_DUT
let tail_lone = TAIL_LONE
let idd = -i(vdd)
wrdata switch.txt v(out) v(ready) v(ready_ch0) v(xdut.amp0) v(xdut.amp1) idd tail_dut tail_lone
.endc
.end
