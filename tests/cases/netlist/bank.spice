.include branch.spice

.subckt bank out in sel vss
xres out mid vss branch
xgate mid sel in vss sg13_hv_nmos w=2.8u l=0.45u ng=2
+ m=3
xcap out mid cap_cmim w=33.6u l=33.6u ; top plate first
.ends bank
