* Extracted channel in miniature for the tail search: two copies of the tail mirror, the
* diode-connected reference of the same mirror, a tail cascode, and an NMOS on the tail net.
.subckt bias vdd vss itail
X1 itail itail vdd vdd sg13_hv_pmos w=4u l=2u
.ends
.subckt tia vdd vss in out
X40 xamp_xt itail vdd vdd sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X54 itail icasp xamp_xtd vdd sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X61 xamp_xt itail vss vss sg13_hv_nmos w=1u l=1u
X165 vdd itail xamp_xt vdd sg13_hv_pmos ad=1.36p pd=8.68u
+ as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X200 itail itail vdd vdd sg13_hv_pmos w=4u l=2u
.ends
