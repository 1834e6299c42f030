* as=ad=ps=pd are left at 0 on every kit MOS, so the kit computes the junction areas

* RESISTOR MAKEUP
* Every segment is an rhigh strip in series with an rppd strip, both 0.5 um wide, and in both branches
* 40 % of the typical resistance is rhigh. Pure rhigh would spread from
* 0.6 to 1.45 times nominal over the corners, the mix spreads from 0.79 to 1.24 times.
* The 500 kOhm branch has 8 segments (rhigh 7.6 um, rppd 73.64 um). The 3.9 MOhm branch has
* 16 segments (rhigh 30.0 um, rppd 287.6 um), so no strip is longer than 300 um and the body
* capacitance (about 0.5 pF on the 3.9 MOhm branch) is spread along the resistor.
* Both lengths are trimmed so that resistor plus gate on-resistance is 500.0 kOhm and 3900 kOhm at tt, 27 C.

.subckt fbank_r500k a b vss
xhigh1 a n1 vss rhigh w=0.5u l=7.6u b=0
xppd1 n1 n2 vss rppd w=0.5u l=73.64u b=0
xhigh2 n2 n3 vss rhigh w=0.5u l=7.6u b=0
xppd2 n3 n4 vss rppd w=0.5u l=73.64u b=0
xhigh3 n4 n5 vss rhigh w=0.5u l=7.6u b=0
xppd3 n5 n6 vss rppd w=0.5u l=73.64u b=0
xhigh4 n6 n7 vss rhigh w=0.5u l=7.6u b=0
xppd4 n7 n8 vss rppd w=0.5u l=73.64u b=0
xhigh5 n8 n9 vss rhigh w=0.5u l=7.6u b=0
xppd5 n9 n10 vss rppd w=0.5u l=73.64u b=0
xhigh6 n10 n11 vss rhigh w=0.5u l=7.6u b=0
xppd6 n11 n12 vss rppd w=0.5u l=73.64u b=0
xhigh7 n12 n13 vss rhigh w=0.5u l=7.6u b=0
xppd7 n13 n14 vss rppd w=0.5u l=73.64u b=0
xhigh8 n14 n15 vss rhigh w=0.5u l=7.6u b=0
xppd8 n15 b vss rppd w=0.5u l=73.64u b=0
.ends fbank_r500k

.subckt fbank_r3m9 a b vss
xhigh1 a n1 vss rhigh w=0.5u l=30.0u b=0
xppd1 n1 n2 vss rppd w=0.5u l=287.6u b=0
xhigh2 n2 n3 vss rhigh w=0.5u l=30.0u b=0
xppd2 n3 n4 vss rppd w=0.5u l=287.6u b=0
xhigh3 n4 n5 vss rhigh w=0.5u l=30.0u b=0
xppd3 n5 n6 vss rppd w=0.5u l=287.6u b=0
xhigh4 n6 n7 vss rhigh w=0.5u l=30.0u b=0
xppd4 n7 n8 vss rppd w=0.5u l=287.6u b=0
xhigh5 n8 n9 vss rhigh w=0.5u l=30.0u b=0
xppd5 n9 n10 vss rppd w=0.5u l=287.6u b=0
xhigh6 n10 n11 vss rhigh w=0.5u l=30.0u b=0
xppd6 n11 n12 vss rppd w=0.5u l=287.6u b=0
xhigh7 n12 n13 vss rhigh w=0.5u l=30.0u b=0
xppd7 n13 n14 vss rppd w=0.5u l=287.6u b=0
xhigh8 n14 n15 vss rhigh w=0.5u l=30.0u b=0
xppd8 n15 n16 vss rppd w=0.5u l=287.6u b=0
xhigh9 n16 n17 vss rhigh w=0.5u l=30.0u b=0
xppd9 n17 n18 vss rppd w=0.5u l=287.6u b=0
xhigh10 n18 n19 vss rhigh w=0.5u l=30.0u b=0
xppd10 n19 n20 vss rppd w=0.5u l=287.6u b=0
xhigh11 n20 n21 vss rhigh w=0.5u l=30.0u b=0
xppd11 n21 n22 vss rppd w=0.5u l=287.6u b=0
xhigh12 n22 n23 vss rhigh w=0.5u l=30.0u b=0
xppd12 n23 n24 vss rppd w=0.5u l=287.6u b=0
xhigh13 n24 n25 vss rhigh w=0.5u l=30.0u b=0
xppd13 n25 n26 vss rppd w=0.5u l=287.6u b=0
xhigh14 n26 n27 vss rhigh w=0.5u l=30.0u b=0
xppd14 n27 n28 vss rppd w=0.5u l=287.6u b=0
xhigh15 n28 n29 vss rhigh w=0.5u l=30.0u b=0
xppd15 n29 n30 vss rppd w=0.5u l=287.6u b=0
xhigh16 n30 n31 vss rhigh w=0.5u l=30.0u b=0
xppd16 n31 b vss rppd w=0.5u l=287.6u b=0
.ends fbank_r3m9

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

* TRANSMISSION GATES
* Only the NMOS conducts with IN at 0.2 V. Its width keeps the on-resistance under 0.1 % of R at ff, 3.6 V,
* 125 C, and the PMOS is minimum size because its junction to the well leaks into IN.
xgatelon branchlo sel_lo in vss sg13_hv_nmos w=5.6u l=0.45u ng=2  ; triode, 313 Ohm at ff, 125 C
xgatelop branchlo sel_lo_n in vdd sg13_hv_pmos w=0.5u l=0.45u
xgatehin branchhi sel_hi in vss sg13_hv_nmos w=1u l=0.45u  ; triode, 1.8 kOhm at ff, 125 C
xgatehip branchhi sel_hi_n in vdd sg13_hv_pmos w=0.5u l=0.45u

.ends fbank
