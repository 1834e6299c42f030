noise: output noise from 1 Hz to 1 MHz, 3.9 MOhm range, zero input
.include spice/tia.spice
.include benches/lib/sense.inc
.include benches/lib/supplies.inc
.include benches/lib/trim_pins.inc
.include benches/lib/enables.inc
.param code=16

* 3.9 MOHM RANGE
xsel_lo sel_lo 0 static_pin
xsel_hi sel_hi high static_pin

* 500 KOHM RANGE FOR THE SECOND SPECTRUM
* Two current sources overdrive the select pins through their 1 kOhm, so the
* integrated figure comes from exactly the netlist above (the sources are open at 0 A).
.param spectrum_500k=0
.param range_hi={1-spectrum_500k}
.include benches/lib/nodesets.inc
iforce_lo 0 sel_lo {spectrum_500k*vddl/1e3}
iforce_hi sel_hi 0 {spectrum_500k*vddl/1e3}

* CHANNEL
xdut vdd vddl 0 in out vref ibias trim0 trim1 trim2 trim3 trim4 bias_en amp_en sel_lo sel_hi amp_ok tia
cadc out 0 20p
xamp_ok_load amp_ok_buffer amp_ok vddl 0 sg13g2_buf_1

* SENSE SOURCE, ZERO INPUT
* The mirror is biased off, since a biased mirror adds its own shot noise.
iref refsupply ref dc 0 ac 1
xmirror source ref 0 sense_mirror
rref ref 0 1g
vsense in source 0
csource in 0 10p

* BIAS REFERENCE
xreference ibias refsupply bias_reference

* SOLVER
* ngspice runs .noise only on its sparse solver, not on the configuration's KLU.
.options sparse

.control
set num_threads=1
noise v(out) iref dec 20 1 1e6
setplot noise2
let out_uv_rms = 1e6*onoise_total
echo "out_uv_rms = $&out_uv_rms"

* OUTPUT NOISE DENSITY IN EACH RANGE
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_3m9.txt onoise_spectrum
alterparam spectrum_500k=1
reset
noise v(out) iref dec 20 1 1e6
setplot noise3
wrdata noise_500k.txt onoise_spectrum
.endc
.end
