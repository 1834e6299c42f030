opamp_loop: op-amp as a follower into 20 pF at three output levels
.include benches/lib/sense.inc
.include benches/lib/references.inc
.include benches/lib/trim_code.inc
.param code=16 which=0
.include benches/lib/nodesets_amplifier.inc
.param level={which == 0 ? 0.3 : which == 1 ? vdd/2 : vdd - 0.3}

* SUPPLY AND ENABLE
* The leaves are placed without their level shifters, so en is held from VDD.
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
venable enable_level 0 {vdd}
xenable en enable_level static_pin

* AMPLIFIER
xbias vdd 0 ibias en itail isink icasp icasn iabp iabn idac bias
xtrim vdd 0 t0 t1 t2 t3 t4 idac trima trimb trimdac
xamp vdd 0 vref inn out en itail isink icasp icasn iabp iabn trima trimb opamp
cload out 0 20p

* FEEDBACK
* Both inputs stay at VREF. The DC source moves OUT to the level under test,
* and the AC source in series with the inverting gate breaks the loop.
vlevel out feedback {level - 0.2}
vinject feedback inn dc 0 ac 1

* BIAS REFERENCE
xreference ibias refsupply bias_reference

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(feedback) v(inn) v(out)
ac dec 20 10 1e9
let loop = -v(feedback)/v(inn)
wrdata loop_low.txt loop
let loop_db = db(loop)
let gain_dc = loop_db[0]
set gain_low = "$&gain_dc"
alterparam which=1
reset
ac dec 20 10 1e9
let loop = -v(feedback)/v(inn)
wrdata loop_middle.txt loop
let loop_db = db(loop)
let gain_dc = loop_db[0]
set gain_middle = "$&gain_dc"
meas ac unity when loop_db=0
set unity_middle = "$&unity"
alterparam which=2
reset
ac dec 20 10 1e9
let loop = -v(feedback)/v(inn)
wrdata loop_high.txt loop
let loop_db = db(loop)
let gain_dc = loop_db[0]
let dc_gain_db = min(min(gain_dc, $gain_low), $gain_middle)
let unity_mhz = $unity_middle/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "unity_mhz = $&unity_mhz"
.endc
.end
