bank_leakage: current drawn from IN by the awake bank, other than through the selected resistor
.include benches/lib/sense.inc
.param range_hi=0 step=0
.param level={0.2 + step*(vdd - 0.4)/5}

* SUPPLY, ENABLE AND RANGE
* The bank is placed without its level shifters, so en and the selects are held from VDD.
vdd vdd 0 {vdd}
venable enable_level 0 {vdd}
xenable en enable_level static_pin
vlo lo_level 0 {vdd*(1-range_hi)}
vhi hi_level 0 {vdd*range_hi}
xsel_lo sel_lo lo_level static_pin
xsel_hi sel_hi hi_level static_pin

* BANK
* IN sits at VREF as in the channel. OUT is held at six levels from 0.2 V to VDD - 0.2 V.
xdut vdd 0 out in sel_lo sel_hi en fbank
vout out 0 {level}
vin in 0 0.2

* The selected resistor carries microamps into IN at every OUT level but 0.2 V, where it
* has no voltage across it, so IN's current there is the leakage alone: IN's own junctions,
* the selected branch's junctions and the idle gate. These depend on IN and the two branch
* nodes only, which the probes follow as OUT moves. The selected branch stays within a few mV
* of IN. The idle branch rises by tens of mV, as its clamp sinks the idle resistor's current,
* and that only turns the idle gate further off, so the reading at 0.2 V is the largest.
.control
set num_threads=1
set leakage = 0
set selected_mv = 0
set idle_mv = 0
foreach range 0 1
  alterparam range_hi=$range
  alterparam step=0
  reset
  op
  let leakage = max($leakage, abs(i(vin)))
  set leakage = "$&leakage"
  let rest = v(xdut.branchlo)*(1-$range) + v(xdut.branchhi)*$range
  set rest = "$&rest"
  foreach step 1 2 3 4 5
    alterparam step=$step
    reset
    op
    let selected = v(xdut.branchlo)*(1-$range) + v(xdut.branchhi)*$range
    let idle = v(xdut.branchhi)*(1-$range) + v(xdut.branchlo)*$range
    let selected_mv = max($selected_mv, 1e3*abs(selected - $rest))
    let idle_mv = max($idle_mv, 1e3*abs(idle))
    set selected_mv = "$&selected_mv"
    set idle_mv = "$&idle_mv"
  end
end
let in_leakage_pa = 1e12*$leakage
echo "in_leakage_pa = $&in_leakage_pa"
echo "selected_branch_shift_mv = $selected_mv"
echo "idle_branch_mv = $idle_mv"
.endc
.end
