* as=ad=ps=pd are left at 0 on every kit MOS, so the kit computes the junction areas

.subckt lshift vdd vddl vss in out

* INPUT COMPLEMENT
* lv devices, because an hv inverter on 1.08 V at -40 C has almost no overdrive
xinvp inb in vddl vddl sg13_lv_pmos w=0.6u l=0.13u
xinvn inb in vss vss sg13_lv_nmos w=0.4u l=0.13u

* LATCH
* The PMOS are kept weak, so that the pull-downs win with only 0.4 V of overdrive at ss, 3.0 V, -40 C
xlatp1 outb outh vdd vdd sg13_hv_pmos w=0.3u l=1.5u
xlatp2 outh outb vdd vdd sg13_hv_pmos w=0.3u l=1.5u
xlatn1 outb in vss vss sg13_hv_nmos w=2u l=0.45u  ; 22 uA/um at ss, -40 C, VGS 1.08 V, L 0.45 um
xlatn2 outh inb vss vss sg13_hv_nmos w=2u l=0.45u

* VDDL PRESENCE DETECTOR
* The stack of two PMOS diodes and a PMOS gated by VDDL leaves about 0.7 V per device at 3.3 V with VDDL up,
* so it draws 0.04 nA at tt (5 nA at ff, 3.6 V, 125 C). With VDDL at 0 the same stack pulls vddl_low up,
* and the NMOS gated by VDDL takes it down again once VDDL passes about 0.5 V.
xdetd1 det1 det1 vdd vdd sg13_hv_pmos w=0.3u l=8u
xdetd2 det2 det2 det1 vdd sg13_hv_pmos w=0.3u l=8u
xdetp vddl_low vddl det2 vdd sg13_hv_pmos w=0.3u l=8u  ; 13 nA/um at VSG 0.7 V, tt (table at L 4 um, gm/ID 16, halved for L 8 um)
xdetn vddl_low vddl vss vss sg13_hv_nmos w=0.5u l=2u
* The stack is too weak at -40 C to follow a VDD ramp of some microseconds, so vddl_low is also coupled to VDD.
xdetc vdd vddl_low cap_cmim w=5u l=5u

* FORCE LOW
xforce outh vddl_low vss vss sg13_hv_nmos w=1u l=0.45u

* OUTPUT BUFFER
xbuf1p mid outh vdd vdd sg13_hv_pmos w=1u l=0.45u
xbuf1n mid outh vss vss sg13_hv_nmos w=0.5u l=0.45u
xbuf2p out mid vdd vdd sg13_hv_pmos w=2u l=0.45u
xbuf2n out mid vss vss sg13_hv_nmos w=1u l=0.45u

.ends lshift
