* as=ad=ps=pd left at 0 on every kit MOS so the kit computes junction areas

.subckt tia4 vdd vddl vss out vref ibias clk rst_n en ch0 ch1 scan done ready ready_ch0 ready_ch1
+ in0 in1 in2 in3 range0 range1 range2 range3
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4

* SEQUENCER
xseq vddl vss clk rst_n en ch0 ch1 range0 range1 range2 range3 scan done ok0 ok1 ok2 ok3
+ bias0 bias1 bias2 bias3 amp0 amp1 amp2 amp3 lo0 lo1 lo2 lo3 hi0 hi1 hi2 hi3
+ ready ready_ch0 ready_ch1 seq4

* CHANNELS
xch0 vdd vddl vss in0 out vref ibias trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 bias0 amp0 lo0 hi0 ok0 tia
xch1 vdd vddl vss in1 out vref ibias trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 bias1 amp1 lo1 hi1 ok1 tia
xch2 vdd vddl vss in2 out vref ibias trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 bias2 amp2 lo2 hi2 ok2 tia
xch3 vdd vddl vss in3 out vref ibias trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 bias3 amp3 lo3 hi3 ok3 tia

* IBIAS DUMP
* Each channel opens its own IBIAS switch when its bias is off, so while no channel is biased
* the reference is sunk here, on the pin side, and stays settled for the next wake.
xidle idle bias0 bias1 bias2 bias3 vddl vss sg13g2_nor4_1 ; the kit's smallest NOR, it switches once a wake
xshift_idle vdd vddl vss idle idle_on lshift ; the channel's own shifter, so the dump's gate swings to VDD
XMDUMP ibias idle_on vss vss sg13_hv_nmos w=1u l=0.5u ; minimum: 10 uA leaves IBIAS at about 20 mV at fast, 125 C

* WIRE LOADS
* tia4 is not drawn yet, so these are estimates for the four channel macros side by side at a
* 250 um pitch, the sequencer west of channel 0. OUT runs about 850 um of TopMetal1 (0.04 fF/um)
* along the south edge, VREF and IBIAS about 850 um of Metal4 between VSS lines (0.1 fF/um).
* Channel k's enables and amp_ok run about 250 um plus 250 k um of Metal3 in a bus (0.1 fF/um)
* round the channels before it, and channel 0's face the sequencer across 50 um. Each IN is a
* short stub from the macro's north edge. The trim pins are static and carry none.
xwire_out out vss cparasitic c=40f
xwire_vref vref vss cparasitic c=90f
xwire_ibias ibias vss cparasitic c=90f
xwire_in0 in0 vss cparasitic c=5f
xwire_in1 in1 vss cparasitic c=5f
xwire_in2 in2 vss cparasitic c=5f
xwire_in3 in3 vss cparasitic c=5f
xwire_bias0 bias0 vss cparasitic c=5f
xwire_amp0 amp0 vss cparasitic c=5f
xwire_lo0 lo0 vss cparasitic c=5f
xwire_hi0 hi0 vss cparasitic c=5f
xwire_ok0 ok0 vss cparasitic c=5f
xwire_bias1 bias1 vss cparasitic c=50f
xwire_amp1 amp1 vss cparasitic c=50f
xwire_lo1 lo1 vss cparasitic c=50f
xwire_hi1 hi1 vss cparasitic c=50f
xwire_ok1 ok1 vss cparasitic c=50f
xwire_bias2 bias2 vss cparasitic c=75f
xwire_amp2 amp2 vss cparasitic c=75f
xwire_lo2 lo2 vss cparasitic c=75f
xwire_hi2 hi2 vss cparasitic c=75f
xwire_ok2 ok2 vss cparasitic c=75f
xwire_bias3 bias3 vss cparasitic c=100f
xwire_amp3 amp3 vss cparasitic c=100f
xwire_lo3 lo3 vss cparasitic c=100f
xwire_hi3 hi3 vss cparasitic c=100f
xwire_ok3 ok3 vss cparasitic c=100f

.ends tia4
