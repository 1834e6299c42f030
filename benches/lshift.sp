lshift: level shifter delay and static VDD current, driven by a kit buffer on VDDL
.include benches/lib/sense.inc

* SUPPLIES
* The buffer has its own 1.2 V source, so that i(vdd) is the shifter's alone.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vdrive drive_supply 0 {vddl}

* INPUT, as the sequencer drives it
vlevel level 0 pwl(0 0 1u 0 1.001u {vddl} 4u {vddl} 4.001u 0)
xdrive level_pin level static_pin
xbuffer in level_pin drive_supply 0 sg13g2_buf_1

* SHIFTER AND ITS LOAD
* 100 fF stands for about 100 um of wire and the gates of the leaves that an enable drives.
xdut vdd vddl 0 in out lshift
cload out 0 100f

.control
set num_threads=1
save v(in) v(out) v(vddl) v(vdd) i(vdd)
tran 0.2n 7u
let half_low = v(vddl)[0]/2
let half_high = v(vdd)[0]/2
meas tran rise trig v(in) val=$&half_low rise=1 targ v(out) val=$&half_high rise=1
meas tran fall trig v(in) val=$&half_low fall=1 targ v(out) val=$&half_high fall=1
meas tran idd_high avg i(vdd) from=3u to=4u
meas tran idd_low avg i(vdd) from=6u to=7u
let delay_ns = 1e9*max(rise, fall)
let static_na = 1e9*max(abs(idd_high), abs(idd_low))
echo "delay_ns = $&delay_ns"
echo "static_na = $&static_na"
.endc
.end
