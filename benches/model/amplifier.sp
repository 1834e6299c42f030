model amplifier: open-loop gain, unity-gain frequency, trim step and input noise
.include benches/lib/sense.inc
.include benches/lib/trim_code.inc
.param code=16 level=1.65
.include benches/lib/nodesets_amplifier.inc

* SUPPLY, REFERENCES AND ENABLE
* VREF comes straight from a source, so no pin resistance adds to the input noise.
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
vvref vref 0 0.2
venable enable_level 0 {vdd}
xenable en enable_level static_pin

* AMPLIFIER
xbias vdd 0 ibias en itail isink icasp icasn iabp iabn idac bias
xtrim vdd 0 t0 t1 t2 t3 t4 idac trima trimb trimdac
xamp vdd 0 vref inn out en itail isink icasp icasn iabp iabn trima trimb opamp
cload out 0 20p

* FOLLOWER, LOOP BROKEN AT THE INVERTING GATE
vlevel out feedback {level - 0.2}
vinject feedback inn dc 0 ac 1

* BIAS REFERENCE
xreference ibias refsupply bias_reference

* SOLVER
* ngspice runs .noise only on its sparse solver, not on the configuration's KLU.
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LOOP GAIN WITH OUT MID-SUPPLY
save v(feedback) v(inn) v(out)
ac dec 20 0.01 1e9
let loop = -v(feedback)/v(inn)
let loop_db = db(loop)
let open_loop_gain = mag(loop[0])
meas ac unity when loop_db=0
let unity_hz = unity
echo "open_loop_gain = $&open_loop_gain"
echo "unity_hz = $&unity_hz"

* TRIM STEP WITH OUT AT VREF
* At zero input the channel's OUT equals IN, so the follower sits at VREF.
alterparam level=0.2
alterparam code=0
reset
op
let out_bottom = v(out)
set out_bottom = "$&out_bottom"
alterparam code=31
reset
op
let out_top = v(out)
let out_bottom = $out_bottom
let code_step_v = (out_top - out_bottom)/31
echo "code_step_v = $&code_step_v"

* INPUT NOISE AT THE MIDDLE CODE
alterparam code=16
reset
op
let offset_v = v(out) - v(vref)
echo "offset_v = $&offset_v"
alter vinject ac=0
alter vvref ac=1
noise v(out) vvref dec 20 1 1e6
* noise leaves its integrated plot current and the spectra in the one before it
setplot previous
wrdata amplifier_noise.txt inoise_spectrum
.endc
.end
