downshift: down-shifter delay and static current, from a VDD-level edge into a kit buffer on VDDL
.include benches/lib/sense.inc

* SUPPLIES
* The load buffer has its own 1.2 V source, so that i(vddl) is the shifter's alone.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vload load_supply 0 {vddl}

* INPUT, an enable at the VDD level with 1 ns edges through 1 kOhm
vlevel level 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
xdrive in level static_pin

* SHIFTER AND ITS LOAD
* 50 fF of wire to the sequencer, and the input of its first cell.
xdut vdd vddl 0 in out downshift
cwire out 0 50f
xload load out load_supply 0 sg13g2_buf_1

.control
set num_threads=1
save v(in) v(out) v(vddl) v(vdd) i(vdd) i(vddl)
tran 0.2n 7u
let half_low = v(vddl)[0]/2
let half_high = v(vdd)[0]/2
meas tran rise trig v(in) val=$&half_high rise=1 targ v(out) val=$&half_low rise=1
meas tran fall trig v(in) val=$&half_high fall=1 targ v(out) val=$&half_low fall=1
meas tran iddl_high avg i(vddl) from=3u to=4u
meas tran iddl_low avg i(vddl) from=6u to=7u
meas tran idd_high avg i(vdd) from=3u to=4u
meas tran idd_low avg i(vdd) from=6u to=7u
let delay_ns = 1e9*max(rise, fall)
let static_high = abs(iddl_high) + abs(idd_high)
let static_low = abs(iddl_low) + abs(idd_low)
let static_na = 1e9*max(static_high, static_low)
echo "delay_ns = $&delay_ns"
echo "static_na = $&static_na"
.endc
.end
