* as=ad=ps=pd left at 0 on every kit MOS so the kit computes junction areas

.subckt opamp vdd vss inp inn out en itail isink icasp icasn iabp iabn trima trimb

* ENABLE
XMIP enb en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMIN enb en vss vss sg13_hv_nmos w=1u l=0.5u

* TAIL, 2.5 uA in, 20 uA out
XMTD xtd itail vdd vdd sg13_hv_pmos w=4u l=2u
XMTDC itail icasp xtd vdd sg13_hv_pmos w=4u l=1u ; replica of the tail cascode
XMT xt itail vdd vdd sg13_hv_pmos w=4u l=2u m=8 ; 0.62 uA/um at L 2 um, gm/ID 6.3
XMTC tail icasp xt vdd sg13_hv_pmos w=4u l=1u m=8 ; keeps the tail VDS at 0.37 V against 0.22 V VDSAT

* INPUT PAIR
* 0.042 uA/um at L 1 um, gm/ID 20 of at most 25, weak inversion for the trim step
XMI1 trima inn tail tail sg13_hv_pmos w=240u l=1u ng=24
XMI2 trimb inp tail tail sg13_hv_pmos w=240u l=1u ng=24

* FOLDING SINKS, 2.5 uA in, 22.5 uA out
* The sinks set most of the offset, so each is 324 um2 at the same W/L as a 2 um square
* unit. That keeps their share of the input offset sigma near 0.5 mV.
XMSD xsd isink vss vss sg13_hv_nmos w=6u l=6u ; one ninth of a sink
XMSDC isink icasn xsd vss sg13_hv_nmos w=2u l=1u ; holds the diode VDS near the sinks' 0.32 V
XMS1 trima isink vss vss sg13_hv_nmos w=6u l=6u m=9 ; 0.42 uA/um at L 6 um, gm/ID 7.6
XMS2 trimb isink vss vss sg13_hv_nmos w=6u l=6u m=9

* CASCODES
XMK1 ka icasn trima vss sg13_hv_nmos w=8u l=1u ng=2 ; gm/ID 10.5, low VDSAT for the folding headroom
XMK2 gn icasn trimb vss sg13_hv_nmos w=8u l=1u ng=2
XMGN icasn icasn vss vss sg13_hv_nmos w=1u l=6u ; gm/ID 3.5, long so its VGS sets the sinks' VDS
XMC1 mir icasp ta vdd sg13_hv_pmos w=8u l=1u ng=2 ; gm/ID 6.2
XMC2 gp icasp tb vdd sg13_hv_pmos w=8u l=1u ng=2
XMGP icasp icasp vdd vdd sg13_hv_pmos w=1u l=3u ; gm/ID 2.7, one gate for the tail and top cascodes

* TOP MIRROR
* 512 um2 of gate on mir puts the mirror pole below the output stage's local loop.
* A smaller mirror peaks the loop near 35 MHz once both Miller caps sit on trimb.
XMM1 ta mir vdd vdd sg13_hv_pmos w=8u l=8u m=8 ; 0.18 uA/um at L 8 um, gm/ID 5.9
XMM2 tb mir vdd vdd sg13_hv_pmos w=8u l=8u m=8

* FLOATING CLASS-AB CONTROL
* The mirror-branch pair is wider on the PMOS side because mir sits lower than gp.
* At these sizes ka follows gn, so both NMOS cascodes see the same drain voltage.
XMA1 ka iabp mir vdd sg13_hv_pmos w=16u l=1u ; 4.4 uA, gm/ID 12
XMB1 mir iabn ka vss sg13_hv_nmos w=4u l=1u ; 6.7 uA, gm/ID 9.9
XMA2 gn iabp gp vdd sg13_hv_pmos w=4u l=1u ; 6.6 uA, gm/ID 5.7
XMB2 gp iabn gn vss sg13_hv_nmos w=2u l=1u ; 4.5 uA, gm/ID 9.1

* TRANSLINEAR STACKS
XRP1 pa pa vdd vdd sg13_hv_pmos w=2.67u l=0.5u ; output PMOS over 12
XRP2 iabp iabp pa vdd sg13_hv_pmos w=4u l=1u ; replica of XMA2
XRN1 na na vss vss sg13_hv_nmos w=1.33u l=0.5u ; output NMOS over 12
XRN2 iabn iabn na vss sg13_hv_nmos w=2u l=1u ; replica of XMB2

* OUTPUT
XMOP out gp vdd vdd sg13_hv_pmos w=32u l=0.5u ng=8 ; 49 uA at tt, gm/ID 8.3, off leakage 3.3 nA at ff 125 C
XMON out gn vss vss sg13_hv_nmos w=16u l=0.5u ng=4 ; 49 uA at tt, gm/ID 10.6

* COMPENSATION
* Both caps go to the NMOS cascode source, so OUT integrates against a ground-referenced
* node. On tb, which follows VDD through icasp, the supply reached OUT at 12 dB PSRR.
XCC1 trimb out cap_cmim w=45u l=45u ; 3 pF each
XCC2 trimb out cap_cmim w=45u l=45u

* POWER-DOWN
* Minimum switches, since they only hold nodes at a rail.
* The output devices are the tri-state switch, so nothing is placed in series with out.
XMSP1 gp en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMSP3 iabp en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMSN1 gn enb vss vss sg13_hv_nmos w=1u l=0.5u
XMSN2 iabn enb vss vss sg13_hv_nmos w=1u l=0.5u

* The mirror gate waits at VSS, so the large mirror comes up at full current on enable
* and pulls the output gates high instead of letting them sag. With mir parked at VDD,
* gp fell to 0.3 V on enable, OUT kicked IN to 0.7 V and the 10 nA wake took 26.6 us.
XMSN5 mir enb vss vss sg13_hv_nmos w=1u l=0.5u

* The compensation node and the cascode sources are held, so OUT sees no drifting node.
XMSP4 ta en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMSP5 tb en vdd vdd sg13_hv_pmos w=1u l=0.5u
XMSN3 trima enb vss vss sg13_hv_nmos w=1u l=0.5u
XMSN4 trimb enb vss vss sg13_hv_nmos w=1u l=0.5u

.ends opamp
