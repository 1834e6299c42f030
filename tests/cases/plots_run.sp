* run at ss, 3 V, -40 C, res wcs, cap wcs, hbt wcs
.option seed=1 method=gear reltol=1e-4 rshunt=1e13
.temp -40
.param vdd=3.0
.param vddl=1.08
.param code=16 iin=0.25u
vdd vdd 0 {vdd}
.param vdd=3.0
.param iin=500n
.end
