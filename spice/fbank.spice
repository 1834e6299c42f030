* as=ad=ps=pd are left at 0 on every kit MOS, so the kit computes the junction areas

.include fbank_branches.spice

.subckt fbank vdd vss out in sel_lo sel_hi en

* 500 KOHM BRANCH
xreslo out branchlo vss fbank_r500k
* 1.70 pF (33.6 um square at 1.5 fF/um2 plus 40 aF/um of edge)
xcaplo out branchlo cap_cmim w=33.6u l=33.6u

* 3.9 MOHM BRANCH
xreshi out branchhi vss fbank_r3m9
* 0.55 pF (19.1 um square), a third of Cf_lo, so that R*Cf stays under 3 us at ss, -40 C (4.8 MOhm, 0.61 pF)
xcaphi out branchhi cap_cmim w=19.1u l=19.1u

* SELECT COMPLEMENTS
xinvlop sel_lo_n sel_lo vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xinvlon sel_lo_n sel_lo vss vss sg13_hv_nmos w=0.3u l=0.45u
xinvhip sel_hi_n sel_hi vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xinvhin sel_hi_n sel_hi vss vss sg13_hv_nmos w=0.3u l=0.45u

* IDLE BRANCH CLAMPS
* While the amplifier is on, the branch whose gate is open is held at VSS, so its capacitor
* already holds about OUT - 0.2 V when it joins at a range change and dumps little charge into IN.
* A floating idle branch sits at OUT instead, and at 3.9 MOhm to 500 kOhm the 1.7 pF of Cf_lo
* pulled OUT 0.17 V below its final value. Both clamps are off in power-down, so OUT still floats.
xinvenp en_n en vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xinvenn en_n en vss vss sg13_hv_nmos w=0.3u l=0.45u
xnorlop1 norlo_mid sel_lo vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xnorlop2 clamplo en_n norlo_mid vdd sg13_hv_pmos w=0.5u l=0.45u
xnorlon1 clamplo sel_lo vss vss sg13_hv_nmos w=0.3u l=0.45u
xnorlon2 clamplo en_n vss vss sg13_hv_nmos w=0.3u l=0.45u
xnorhip1 norhi_mid sel_hi vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xnorhip2 clamphi en_n norhi_mid vdd sg13_hv_pmos w=0.5u l=0.45u
xnorhin1 clamphi sel_hi vss vss sg13_hv_nmos w=0.3u l=0.45u
xnorhin2 clamphi en_n vss vss sg13_hv_nmos w=0.3u l=0.45u
xclamplo branchlo clamplo vss vss sg13_hv_nmos w=0.5u l=0.45u  ; sinks up to 9 uA (OUT 3.4 V, 395 kOhm)
xclamphi branchhi clamphi vss vss sg13_hv_nmos w=0.5u l=0.45u

* INPUT CLAMP
* In power-down nothing else sinks IN, and the gates charge it from the branches (subthreshold
* current with OUT near VDD when hot, GIDL of the PMOS halves when cold). At zero input IN would
* float up to 1.5 V and take tens of microseconds after the wake to return through 3.9 MOhm.
* The clamp holds IN at VSS instead, where a sense current leaves it anyway.
xclampin in en_n vss vss sg13_hv_nmos w=0.3u l=1u  ; off, adds 4 pA to IN at ff, 125 C

* TRANSMISSION GATES
* Only the NMOS conducts with IN at 0.2 V. The PMOS is minimum size because its junction to the well leaks into IN.
* Both NMOS are kept small, at up to 0.17 % of R at ff, 3.6 V, 125 C. The selected gate sits at VDD, so its
* channel couples supply ripple straight into IN, and the idle gate leaks from IN to its clamped branch.
* At twice these widths the 3.9 MOhm range read 44 dB of supply rejection and IN took 285 pA at ff, 125 C.
xgatelon branchlo sel_lo in vss sg13_hv_nmos w=2.8u l=0.45u ng=2  ; triode, 667 Ohm at ff, 125 C
xgatelop branchlo sel_lo_n in vdd sg13_hv_pmos w=0.5u l=0.45u
xgatehin branchhi sel_hi in vss sg13_hv_nmos w=0.5u l=0.45u  ; triode, 3.8 kOhm at ff, 125 C
xgatehip branchhi sel_hi_n in vdd sg13_hv_pmos w=0.5u l=0.45u

.ends fbank
