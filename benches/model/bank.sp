model bank: branch resistors, gate on-resistance and feedback capacitors
.include benches/lib/sense.inc
.include spice/fbank_branches.spice
.param range_hi=0

* SUPPLY, ENABLE AND RANGE
* The bank is placed without its level shifters, so en and the selects are held from VDD.
vdd vdd 0 {vdd}
venable enable_level 0 {vdd}
xenable en enable_level static_pin
vlo lo_level 0 {vdd*(1-range_hi)}
vhi hi_level 0 {vdd*range_hi}
xsel_lo sel_lo lo_level static_pin
xsel_hi sel_hi hi_level static_pin

* BANK, 1 V ACROSS THE SELECTED BRANCH
* IN sits at VREF as in the channel, so the gate sees its own operating point.
xfeedback vdd 0 out in sel_lo sel_hi en fbank
vout out 0 dc 1.2 ac 1
vin in 0 0.2

* REPLICA RESISTORS
vreplo_a replo_a 0 1.2
vreplo_b replo_b 0 0.2
xreplo replo_a replo_b 0 fbank_r500k
vrephi_a rephi_a 0 1.2
vrephi_b rephi_b 0 0.2
xrephi rephi_a rephi_b 0 fbank_r3m9

.control
set num_threads=1

* 500 KOHM RANGE
* The branch resistance is taken between 1 V and 0 V across, so the bank's own
* leakage into IN, which grows to nanoamps at 125 C, does not count as conductance.
op
let r_500k_ohm = 1/i(vreplo_b)
let r_3m9_ohm = 1/i(vrephi_b)
echo "r_500k_ohm = $&r_500k_ohm"
echo "r_3m9_ohm = $&r_3m9_ohm"
let across = i(vin)
set across = "$&across"
alter vout dc=0.2
op
let leakage_a = -i(vin)
let branch_500k_ohm = 1/($across - i(vin))
echo "branch_500k_ohm = $&branch_500k_ohm"
echo "leakage_a = $&leakage_a"

* The capacitor is read well above each branch's own pole, where it carries most of the current.
ac lin 1 1meg 1meg
let cf_500k_f = imag(i(vin))/(2*pi*1e6)
echo "cf_500k_f = $&cf_500k_f"

* 3.9 MOHM RANGE
alterparam range_hi=1
reset
op
let across = i(vin)
set across = "$&across"
alter vout dc=0.2
op
let branch_3m9_ohm = 1/($across - i(vin))
echo "branch_3m9_ohm = $&branch_3m9_ohm"
ac lin 1 1meg 1meg
let cf_3m9_f = imag(i(vin))/(2*pi*1e6)
echo "cf_3m9_f = $&cf_3m9_f"
.endc
.end
