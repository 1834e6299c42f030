* as=ad=ps=pd left at 0 on every kit MOS so the kit computes junction areas

.subckt vddgood vdd vss vref ibias en amp_on ok

* ENABLE
* Minimum inverter, en is a static level.
XIEP enb en vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XIEN enb en vss vss sg13_hv_nmos w=0.3u l=0.45u

* DIVIDER
* 13 rhigh strips of 0.5 x 40.8 um above the taps and four of 0.5 x 40.6 um, two in
* series twice in parallel, below them: 1.55 MOhm, so 2.1 uA at 3.3 V and 2.3 uA at
* 3.6 V. Equal strips keep the ratio free of rhigh's spread and temperature
* coefficient. The lower tap is compared with VREF (0.2 V), so the rising threshold
* is 0.2 V x 14.1 = 2.82 V at tt, in the middle of the 2.70 to 2.95 V window.
* XPS opens the string in power-down; at 2.1 uA its drop is a few mV and is in the ratio.
XPS top enb vdd vdd sg13_hv_pmos w=2u l=0.45u
xrt1 top r12 vss rhigh w=0.5u l=40.8u b=0
xrt2 r12 r11 vss rhigh w=0.5u l=40.8u b=0
xrt3 r11 r10 vss rhigh w=0.5u l=40.8u b=0
xrt4 r10 r9 vss rhigh w=0.5u l=40.8u b=0
xrt5 r9 r8 vss rhigh w=0.5u l=40.8u b=0
xrt6 r8 r7 vss rhigh w=0.5u l=40.8u b=0
xrt7 r7 r6 vss rhigh w=0.5u l=40.8u b=0
xrt8 r6 r5 vss rhigh w=0.5u l=40.8u b=0
xrt9 r5 r4 vss rhigh w=0.5u l=40.8u b=0
xrt10 r4 r3 vss rhigh w=0.5u l=40.8u b=0
xrt11 r3 tpd vss rhigh w=0.5u l=40.8u b=0
xrt12 tpd r1 vss rhigh w=0.5u l=40.8u b=0
xrt13 r1 t1 vss rhigh w=0.5u l=40.8u b=0
* Hysteresis step between the two taps: 1.6 squares against 81 below, 2 % of the
* threshold, 60 mV at tt.
xrh t1 t2 vss rhigh w=0.5u l=0.8u b=0
xrb1 t2 b1 vss rhigh w=0.5u l=40.6u b=0
xrb2 b1 vss vss rhigh w=0.5u l=40.6u b=0
xrb3 t2 b2 vss rhigh w=0.5u l=40.6u b=0
xrb4 b2 vss vss rhigh w=0.5u l=40.6u b=0

* HYSTERESIS TAP SELECT
* While out2 is low (VDD under threshold) the lower tap t2 is sensed, so VDD must
* rise to the higher threshold; once out2 is high, t1 is sensed. Minimum NMOS pass
* switches, since the taps sit near 0.2 V and carry only the pair's gate.
XS1 sense out2 t1 vss sg13_hv_nmos w=0.3u l=0.45u
XS2 sense out2b t2 vss sg13_hv_nmos w=0.3u l=0.45u

* BIAS
* XNR takes its gate from ibias, the gate of the bias leaf's 1 um / 3 um units at
* 1.25 uA each, and adds no load to the pin. At 1 um / 12 um it carries a quarter of
* a unit, 0.3 uA. XNRS breaks it in power-down.
XNRS xr en vss vss sg13_hv_nmos w=0.3u l=0.45u
XNR pb ibias xr vss sg13_hv_nmos w=1u l=12u
XPD pb pb vdd vdd sg13_hv_pmos w=1u l=4u ; same L as XPT and XP4, which mirror its 0.3 uA by their widths
* Tail 0.9 uA, the pair in weak inversion. With 3.5 mV of overdrive (N5) the extracted
* detector decides in 1.7 us at slow, within the 2 us BIAS step, against 1.9 us at 0.6 uA.
XPT tail pb vdd vdd sg13_hv_pmos w=1.5u l=4u m=2

* INPUT STAGE
* PMOS pair, since its inputs sit at 0.2 V. 36 um2 each and a 18 um2 mirror at L 6 um
* (its gm below the pair's) bring the threshold sigma over 20 samples to 31 mV at tt,
* from 42 mV with 16 um2 and 8 um2.
XP1 out1 sense tail vdd sg13_hv_pmos w=12u l=3u
XP2 d2 vref tail vdd sg13_hv_pmos w=12u l=3u
XN1 d2 d2 vss vss sg13_hv_nmos w=3u l=6u
XN2 out1 d2 vss vss sg13_hv_nmos w=3u l=6u

* DECISION
* out2 is pulled up only by XP4, whose 0.3 uA is mirrored from ibias, so with VDD too
* low for the bias or with IBIAS missing nothing drives it high (N3). XN3 sinks it while
* the sense tap is below VREF. XN3 is small because its gate is most of out1's load, and
* out1 slews on the pair's few nA of imbalance (on the schematic 0.6 us at slow, against
* 1.7 us at 2 um / 4 um).
* XNPD, gated by a divider tap at 0.2 VDD, keeps out2 low at full VDD with IBIAS missing.
* At L 20 um it takes nA, which XP4 overpowers.
XP4 out2 pb vdd vdd sg13_hv_pmos w=1u l=4u
XN3 out2 out1 vss vss sg13_hv_nmos w=0.5u l=1u
XNPD out2 tpd vss vss sg13_hv_nmos w=0.3u l=20u
XNPK out2 enb vss vss sg13_hv_nmos w=0.3u l=0.45u ; parking only, minimum
XIOP out2b out2 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; drives only XS2's gate, minimum
XION out2b out2 vss vss sg13_hv_nmos w=0.3u l=0.45u

* OUTPUT
* NAND of amp_on and out2, then an inverter: ok = amp_on AND out2. Minimum devices,
* since ok drives only the down-shifter's input.
XAP1 nd amp_on vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XAP2 nd out2 vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XAN1 nd amp_on xa vss sg13_hv_nmos w=0.3u l=0.45u
XAN2 xa out2 vss vss sg13_hv_nmos w=0.3u l=0.45u
XOP ok nd vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XON ok nd vss vss sg13_hv_nmos w=0.3u l=0.45u

.ends vddgood
