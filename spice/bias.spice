* as=ad=ps=pd left at 0 on every kit MOS so the kit computes junction areas

.subckt bias vdd vss ibias en itail isink icasp icasn iabp iabn idac

* ENABLE
XMIP enb en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMIN enb en vss vss sg13_hv_nmos w=1u l=0.5u

* INPUT SWITCH
* Channels that share one IBIAS each take it through their own switch, so an idle channel's
* parking and mirrors load nothing on the pin. 4 um leaves 6 mV across it at 10 uA, ss, -40 C.
XMSW ibias_inner en ibias vss sg13_hv_nmos w=1u l=0.5u m=4

* REFERENCE, 1.25 uA per NMOS unit
XMN0 xn0 ibias_inner vss vss sg13_hv_nmos w=1u l=3u m=8 ; 1.25 uA/um at L 3 um, gm/ID 6.4
XMNC0 ibias_inner vnc xn0 vss sg13_hv_nmos w=2u l=1u m=8 ; gm/ID 14.6, leaves the mirror 0.30 V of VDS

* START-UP
* Carries ibias_inner into the vnc diode while vnc is still low, so ibias_inner cannot run up
* before the cascodes conduct. In operation ibias_inner sits below vnc and it is off.
XMNS ibias_inner ibias_inner vnc vss sg13_hv_nmos w=1u l=1u

* CASCODE GATES
* Plain mirrors driven straight from ibias_inner, so there is no self-biased loop to start.
XMNL1 vpl ibias_inner vss vss sg13_hv_nmos w=1u l=3u m=2
XMPL1 vpl vpl vdd vdd sg13_hv_pmos w=1u l=2u m=2
XMPL2 vnc vpl vdd vdd sg13_hv_pmos w=1u l=2u m=2
XMNB vnc vnc vss vss sg13_hv_nmos w=1u l=4u ; gm/ID 4.1, VGS sets the NMOS cascode gates
XMNL2 vpc ibias_inner vss vss sg13_hv_nmos w=1u l=3u m=2
XMPB vpc vpc vdd vdd sg13_hv_pmos w=1u l=5u ; gm/ID 2.0, VSG sets the PMOS cascode gates

* PMOS REFERENCE, 1.25 uA per PMOS unit
XMN1 xn1 ibias_inner vss vss sg13_hv_nmos w=1u l=3u m=2
XMNC1 vp vnc xn1 vss sg13_hv_nmos w=2u l=1u m=2
XMP0 xp0 vp vdd vdd sg13_hv_pmos w=1u l=2u m=2 ; 1.25 uA/um at L 2 um, gm/ID 4.7
XMPC0 vp vpc xp0 vdd sg13_hv_pmos w=2u l=1u m=2 ; gm/ID 8.8, same shape as every output cascode

* SINK OUTPUTS
* Units and cascodes repeat the reference pair, so every output sees its VDS.
XMN2 xn2 ibias_inner vss vss sg13_hv_nmos w=1u l=3u m=2
XMNC2 itail vnc xn2 vss sg13_hv_nmos w=2u l=1u m=2
XMN3 xn3 ibias_inner vss vss sg13_hv_nmos w=1u l=3u m=2
XMNC3 icasp vnc xn3 vss sg13_hv_nmos w=2u l=1u m=2
XMN4 xn4 ibias_inner vss vss sg13_hv_nmos w=1u l=3u m=4
XMNC4 iabp vnc xn4 vss sg13_hv_nmos w=2u l=1u m=4
XMN5 xn5 ibias_inner vss vss sg13_hv_nmos w=1u l=3u m=1
XMNC5 idac vnc xn5 vss sg13_hv_nmos w=2u l=1u m=1

* SOURCE OUTPUTS
XMP1 xp1 vp vdd vdd sg13_hv_pmos w=1u l=2u m=2
XMPC1 isink vpc xp1 vdd sg13_hv_pmos w=2u l=1u m=2
XMP2 xp2 vp vdd vdd sg13_hv_pmos w=1u l=2u m=2
XMPC2 icasn vpc xp2 vdd sg13_hv_pmos w=2u l=1u m=2
XMP3 xp3 vp vdd vdd sg13_hv_pmos w=1u l=2u m=4
XMPC3 iabn vpc xp3 vdd sg13_hv_pmos w=2u l=1u m=4

* POWER-DOWN PARKING
* Minimum switches, since they only hold nodes at a rail.
* ibias_inner is held at vss behind the open input switch. The pin is left to the reference,
* or to the one dump of a macro whose channels share it.
XMSN0 ibias_inner enb vss vss sg13_hv_nmos w=1u l=0.5u
XMSN1 vnc enb vss vss sg13_hv_nmos w=1u l=0.5u
XMSP0 vp en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMSP1 vpc en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMSP2 vpl en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMSP3 itail en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMSP4 icasp en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMSP5 iabp en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMSP6 idac en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMSN2 isink enb vss vss sg13_hv_nmos w=1u l=0.5u
XMSN3 icasn enb vss vss sg13_hv_nmos w=1u l=0.5u
XMSN4 iabn enb vss vss sg13_hv_nmos w=1u l=0.5u

.ends bias
