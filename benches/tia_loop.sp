tia_loop: TIA loop gain in each range, 10 pF at IN
.include benches/lib/sense.inc
.param code=16 range_hi=0

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iibias refsupply ibias 10u
vvref vref_level 0 0.2
xvref vref vref_level static_pin
venable enable_level 0 {vdd}
xenable en enable_level static_pin
vlo lo_level 0 {vdd*(1-range_hi)}
vhi hi_level 0 {vdd*range_hi}
xsel_lo sel_lo lo_level static_pin
xsel_hi sel_hi hi_level static_pin

* TRIM CODE
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* CHANNEL, LOOP OPENED AT THE INVERTING GATE
xbias vdd 0 ibias en itail isink icasp icasn iabp iabn idac bias
xtrim vdd 0 t0 t1 t2 t3 t4 idac trima trimb trimdac
xamp vdd 0 vref inn out en itail isink icasp icasn iabp iabn trima trimb opamp
xfeedback vdd 0 out in sel_lo sel_hi en fbank
vinject in inn dc 0 ac 1
cload out 0 20p

* SENSE SOURCE, 0.25 uA
iref refsupply ref 0.25u
xmirror source ref 0 sense_mirror
vsense in source 0
csource in 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(inn)
ac dec 20 10 1e9
let loop = -v(in)/v(inn)
wrdata loop_500k.txt loop
alterparam range_hi=1
reset
ac dec 20 10 1e9
let loop = -v(in)/v(inn)
wrdata loop_3m9.txt loop
.endc
.end
