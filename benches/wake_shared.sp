wake_shared: wake from zero input after another channel held OUT at VDD, 3.9 MOhm range
.include spice/tia.spice
.include benches/lib/sense.inc
.include benches/lib/seq.inc
.include benches/lib/supplies.inc
.include benches/lib/trim_pins.inc
.include benches/lib/host.inc
.param code=16 iin=0

* EN AND RANGE
* EN rises 10 ns after a CLK edge, so the synchroniser takes it a whole clock late.
ven en_level 0 pwl(0 0 5.51u 0 5.515u {vddl})
vrange range_level 0 {vddl}

* CHANNEL
xdut vdd vddl 0 in out vref ibias trim0 trim1 trim2 trim3 trim4 bias_en amp_en sel_lo sel_hi amp_ok tia
cadc out 0 20p

* OTHER CHANNEL ON THE ADC LINE
* Its output PMOS holds OUT at VDD through 1 kOhm over a long power-down of this channel
* (the run starts from that operating point) and lets go 0.5 us before EN.
vholdgate holdgate 0 pwl(0 0 5.01u 0 5.015u {vdd})
xholder holddrain holdgate vdd vdd sg13_hv_pmos w=32u l=0.5u ng=8  ; sized as XMOP in spice/opamp.spice
rholder holddrain out 1k

* SENSE SOURCE
iref refsupply ref {iin}
xmirror source ref 0 sense_mirror
vsense in source 0
csource in 0 10p

* BIAS REFERENCE
xreference ibias refsupply bias_reference

* TOLERANCE
* As in the wake deck, reltol is relaxed to 5e-4 for the transient.
.options reltol=5e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(ready) v(in)
tran 0.25u 45.5u
wrdata wake.txt v(out) v(ready)
meas tran in_at_enable_v find v(in) at=5.51u
.endc
.end
