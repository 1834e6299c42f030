trimdac_dnl: step between adjacent codes of the trim DAC
.include benches/lib/sense.inc
.include benches/lib/trim_pins.inc
.param code=0

* SUPPLY AND REFERENCE
* The bias leaf's idac sinks 1.25 uA from iref.
vdd vdd 0 {vdd}
iiref iref 0 1.25u

* DAC
* Both outputs sit at the op-amp's folding nodes, 0.3 V above VSS.
xdac vdd 0 trim0 trim1 trim2 trim3 trim4 iref outa outb trimdac
vouta outa 0 0.3
voutb outb 0 0.3

.control
set num_threads=1
save i(vouta) i(voutb)
let difference = vector(32)
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let difference[code] = i(vouta) - i(voutb)
  let code = code + 1
end
let steps = difference[1,31] - difference[0,30]
let mean_step = (difference[31] - difference[0])/31
let dnl_step = vecmax(abs(steps/mean_step - 1))
echo "dnl_step = $&dnl_step"
.endc
.end
