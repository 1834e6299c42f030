* as=ad=ps=pd are left at 0 on every kit MOS, so the kit computes the junction areas

.subckt downshift vdd vddl vss in out

* INPUT INVERTER ON VDDL
* hv devices, because the gate sees the full VDD level
xinp outb in vddl vddl sg13_hv_pmos w=1u l=0.45u
xinn outb in vss vss sg13_hv_nmos w=0.5u l=0.45u

* OUTPUT INVERTER ON VDDL
xoutp out outb vddl vddl sg13_hv_pmos w=1u l=0.45u
xoutn out outb vss vss sg13_hv_nmos w=0.5u l=0.45u

.ends downshift
