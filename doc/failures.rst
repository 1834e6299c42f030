Design failures
===============

Each entry is a failure met while the channel was built, with its cause and the fix that stands in the sources now.

Idle feedback branch pulled OUT toward the rail at a range change
-----------------------------------------------------------------

- Seen in the range bench at tt, 27 C: going from 3.9 MOhm to 500 kOhm at 0.5 uA, OUT dipped to 0.254 V against a limit of 0.3 V from the rail.
- Cause: with its gate open, the idle 500 kOhm branch floated up to OUT, so Cf_lo held no charge. When the gate closed, the branch node fell from 2.1 V to 0.2 V and about 3 pC landed on IN, and the loop overshot below the new final value.
- Fix: while the amplifier is on, the idle branch node is clamped to VSS by a small NMOS, so Cf_lo already holds about OUT - 0.2 V when it joins. The clamps are off in power-down, so OUT still floats. The least rail distance is now 0.41 V at tt, 27 C, 0.37 V at fast, 125 C and 0.44 V at slow, -40 C (range bench, signoff run, commit 3835db5).

Power-down operating point was singular
---------------------------------------

- Seen in every bench that starts in power-down: ngspice reported a singular matrix on the feedback resistor nodes and the operating point failed.
- Cause: in power-down OUT, both feedback chains and their capacitors have no DC path at all.
- Fix: ``rshunt=1e13`` in the simulator options of the signoff configuration. It carries 0.36 pA at 3.6 V, far below the 10 nA output leakage limit.

Sequencer counted two clock edges per cycle in d_cosim
------------------------------------------------------

- Seen in the first wake runs: READY rose 12.5 us after EN, and MAKE lasted 3 clocks instead of 4.
- Cause: the input bridge had a band between its low and high thresholds, so every clock edge passed through X, and Icarus treats both 0 to X and X to 1 as rising edges.
- Fix: one threshold at VDDL/2 in the bench harness. The counts are now exact and wake-up is 23.5 us at every corner (signoff run, commit 3835db5).

Level shifter came up high during a cold supply ramp
----------------------------------------------------

- Seen while the shifter was designed, in a run of the shifter alone at -40 C with VDD and VDDL ramped together over 10 us: the output reached 1.88 V. Runs of blocks alone are not kept in the project.
- Cause: the VDDL-presence detector is a weak stack of long PMOS devices, which could not pull its node up as fast as VDD rose.
- Fix: a 5 um by 5 um MIM capacitor from VDD to the detector node, so the node follows the ramp. In the same runs of the shifter alone the output then stayed below 17 mV at every corner and temperature for ramps of 1 us to 100 us. In the whole channel, the startup bench ramps both supplies in reset and reads 0.89 nA or less of output leakage (signoff run, commit 3835db5).

Detector current too high at fast, 125 C
----------------------------------------

- Seen in a run of the shifter alone: 9.5 nA of VDD current for each shifter, against a power-down budget of 200 nA for the whole channel.
- Fix: the detector devices were lengthened to 8 um, which halved it to 4.9 nA in the same run. The whole channel draws 28.7 nA in power-down at fast, 125 C (powerdown bench, signoff run, commit 3835db5).

Raw offset twice the plan's sigma
---------------------------------

- Seen in the first whole signoff run (commit df428f9): the offset sigma before trim was 1.32 mV over 20 samples at tt, against the 0.8 mV that the offset budget assumes. The trimmed rows still passed, with 1.39 mV of the 2 mV limit used at fast, 125 C.
- Cause: the NMOS folding sinks were 36 um2 each at gm/ID 7.9, which puts about 1.5 mV of input-referred sigma on them alone (A_VT of 7 mV um).
- Fix: sinks of 324 um2 (6 um by 6 um units, same W/L) and a top mirror of 128 um2, which has since grown to 512 um2 for the PSRR change below. The sigma is now 0.60 mV at tt (``signoff sim signoff/tia.toml trim --corner tt``), and the follower margin fell from 79.6 to 71.9 degrees at its worst corner.

Output leakage from the compensation capacitors
-----------------------------------------------

- Seen in a power-down run of the amplifier blocks alone at fast, 125 C: 8.6 nA of OUT leakage after each step of the forced output, close to the 10 nA limit.
- Cause: in power-down the inner ends of the two Miller capacitors floated, and each step of OUT charged them through whatever leaked at those nodes.
- Fix: small power-down switches hold the folding nodes at VSS and the top cascode sources at VDD. The leakage is 3.3 nA at fast, 125 C in the powerdown bench (signoff run, commit 3835db5).

Reference node ran up during the supply ramp
--------------------------------------------

- Seen in a start-up run of the bias block alone: the ibias node reached 13 V while VDD ramped, because the bench reference kept forcing 10 uA before the cascode gate had come up.
- Fix: a start-up NMOS from ibias into the cascode-gate diode, which conducts only while that gate is low. In the same run the node then peaked at 1.8 V. No committed bench records this peak yet.

Cascodes close to triode at fast, 125 C
---------------------------------------

- Seen in follower runs of the amplifier blocks alone: the open-loop gain fell to 80.5 dB at the ends of the output swing.
- Fix: a wider top mirror and tail, a higher PMOS cascode gate, narrower output devices (32 um PMOS, 16 um NMOS), and a mirror-branch floating pair resized so that its node follows the NMOS output gate. The least DC loop gain of the opamp_loop bench over every corner, temperature and output level is now 94.5 dB (signoff run, commit 3835db5).

Input pair in moderate inversion
--------------------------------

- Seen while the pair was sized from the gm/ID tables: at 120 um by 1 um the pair ran at gm/ID 17, which makes the trim step depend more on process than the plan allows.
- Fix: 240 um by 1 um, with the trim DAC reference retuned to 14 units. The pair runs at gm/ID 19.9 in an operating point of the trimrange deck at tt, 27 C.

Supply ripple reached OUT through the PMOS cascode node
-------------------------------------------------------

- Seen in the psrr bench (signoff run, commit 3835db5): 12.0 dB at 100 kHz at fast, 14.9 dB at slow, against the 40 dB stretch row. Runs of the psrr deck with the ripple on the VDD of one block at a time, at tt, put the op-amp's own supply path first: -13.5 dB at OUT in the 3.9 MOhm range, against -46 dB or less from every other block.
- Cause: one Miller capacitor ran from OUT to tb, the source of the top PMOS cascode. Its gate icasp comes from a diode to VDD, so tb follows VDD, and between the dominant pole and the unity-gain frequency OUT integrates against tb. In the 3.9 MOhm range the 10 pF at IN gives a noise gain near 19 at 100 kHz, which leaves the TIA loop little gain to correct it.
- The row was met on the third of three attempts, each on the op-amp alone. The three are below.

PSRR attempt 1: both Miller capacitors on trimb
-----------------------------------------------

- Change: XCC2 moved from tb to trimb, beside XCC1, so OUT integrates against the NMOS cascode source, which is referenced to VSS.
- Figures: PSRR 45.1 dB at slow and 44.1 dB at fast. The follower margin at the first unity crossing rose to over 100 degrees, but the loop gain peaked again at +4.7 dB near 35 MHz, where the phase had passed -180 degrees. The gain margin was -3.2 dB at fast, -40 C, so the follower would oscillate.
- Cause: the half of the signal that goes through the top mirror reaches gp from tb, which now carries no capacitor. A larger Miller capacitor did not move the peak, and a series resistor or a capacitor across gp and gn made it worse.
- These figures come from runs of the psrr and opamp_loop decks with the changed op-amp netlist, which are not kept.

PSRR attempt 2: larger top mirror
---------------------------------

- Change: as attempt 1, with the top mirror at 8 um by 8 um units (same W/L, 512 um2 of gate on mir). The slower mirror pole takes the mirror path's gain down before the output stage's local loop runs out of phase.
- Figures: PSRR 45.1 dB at slow and 44.0 dB at fast. Follower margin 75.1 degrees at its worst corner (fast, -40 C) and a gain margin of at least 16.6 dB. The TIA loop margins were unchanged (62.0 degrees in the 3.9 MOhm range at fast, 125 C).
- Failure: wake_10na read 26.6 us at tt, 125 C (limit 25 us), and 24.4 us at fast, 125 C. At enable the mirror took longer to come up from VDD, so the folding cascode pulled gp down to 0.3 V. OUT jumped to VDD, kicked IN to 0.7 V through Cf_hi, and then sat at VSS for 12 us while IN discharged through 3.9 MOhm. Two runs of the range and wake benches at tt, 125 C also stopped on d_cosim's 'time reversal' error. These figures come from a whole signoff run in a scratch copy with this netlist, which is not kept.

PSRR attempt 3: mirror gate parked at VSS in power-down
-------------------------------------------------------

- Change: as attempt 2, with the power-down switch on mir moved from VDD to VSS (XMSN5). The mirror then starts at full current on enable and pulls gp up, and OUT heads toward VSS, where it has to go anyway. The drains of the mirror are still held at VDD in power-down, so no current flows.
- Figures: PSRR 45.1 dB at slow and 44.0 dB at fast. Every row that was met stays met. The 10 nA wake-up settles 13.4 us after EN at tt, 125 C, against 26.6 us in attempt 2. The worst trimmed offset moved from 0.67 mV to 0.87 mV (fast, 125 C, limit 2 mV), and the raw sigma from 0.60 mV to 0.58 mV. These figures come from a whole signoff run of the schematic in a scratch copy, which is not kept. With the op-amp extracted from its layout, the row reads 40.8 dB at fast (signoff run, commit bd69a8e), so extraction costs about 3 dB.

Model's gate resistance took in the bank's leakage at 125 C
-----------------------------------------------------------

- Seen in the model bench at fast, 125 C: the model's 3.9 MOhm transimpedance read 0.086 % above the transistor channel's, and its gate on-resistance came out at 4.0 kOhm where the convert bench measures 1.9 kOhm.
- Cause: the bank deck took the branch resistance as 1 V over the current into IN. At fast, 125 C the bank's junctions draw about 0.3 nA from IN in that range, 0.09 % of the 325 nA branch current, and that went into the gate's share. The channel's gain is a difference of two readings, so it does not see a constant leakage.
- Fix: the bank deck reads the current at 1 V and at 0 V across the branch and takes the resistance from the difference. The leakage at 0 V is kept as a parameter of its own, for the offset. The model now agrees with the transistors within 0.002 % in both ranges at fast.

Sequencer netlist changed with the flow's run folder
----------------------------------------------------

- Seen while the flow script was written: the same RTL gave 114 cells and 0.147 ns of hold slack from one run folder, and 107 cells and 0.125 ns from a deeper one.
- Cause: Yosys keeps the source path, relative to the work folder, in attributes that change how it maps the logic.
- Fix: ``flow/run.sh`` copies ``rtl/seq.sv`` into the work folder and synthesis reads that copy, so a run by hand and the signoff run give the same netlist stage for stage.

Output bound of the sequencer showed -180 ns of slack
-----------------------------------------------------

- Seen in the first timed flow: the path from range_hi through gates to ready had -180 ns of slack against its 200 ns bound.
- Cause: OpenSTA subtracts an output delay from a max delay to the same port, and the outputs carried a 200 ns output delay as well as the 200 ns max delay.
- Fix: the outputs keep a zero output delay, so they stay clocked ports with a hold check, and the 200 ns max delay alone bounds them. The input bound of 20 ns covers the range_hi to ready path.

Supply rejection lost 3 dB when the op-amp was drawn
----------------------------------------------------

- Seen in the psrr bench with the op-amp extracted from its first layout: 40.8 dB at fast in the 3.9 MOhm range, against 44.0 dB on the schematic (signoff run, commit bd69a8e).
- Cause: split runs of the psrr deck at fast, each with a copy of the extracted op-amp netlist from which one group of wiring capacitances was removed, gave 44.3 dB with none of them, 43.7 dB with those of inn and inp removed, and 43.1 dB with the 1.1 fF from en to inn alone removed. en is the op-amp's enable at the VDD level, so it carries the full ripple onto IN. Its Metal4 spine ran beside the input's spine in the old layout. Removing the capacitances of gp, gn, trimb, ta, tb or the capacitor straps moved the figure by less than 0.2 dB.
- Fix: in the compacted layout the inputs leave west from the top row, each between two tail lines, and no spine passes them. en runs only in the bottom row. The extracted op-amp reads 43.4 dB at fast, 44.6 dB at slow and 43.8 dB at tt with the other leaves on their schematics (``signoff sim signoff/tia.toml psrr`` on commit d3316a2, before the gate change below). The extraction of that commit gives 0.0 fF from en to inn.

Supply ripple through the selected range gate
---------------------------------------------

- Seen in split runs of the psrr deck at fast on the schematic of commit d3316a2: with the four level shifters on a quiet copy of VDD the 3.9 MOhm range read 55.9 dB instead of 44.0 dB, and with only the hi shifter on it, 56.3 dB. With the gate of xgatehin alone tied to a quiet 3.6 V, it read 56.3 dB.
- Cause: the selected transmission gate's NMOS has VDD on its gate, and its channel couples the ripple straight into IN, about 2.5 fF for a 1 um by 0.45 um device. The 3.9 MOhm range has almost 3 MOhm of feedback impedance at 100 kHz, so that alone sets about -47 dB.
- Fix: xgatehin from 1 um to 0.5 um, which puts its on-resistance at 0.12 % of the branch at fast, 125 C (3.8 kOhm). With the op-amp extracted and the other leaves on their schematics the row read 47.6 dB at tt, 46.8 dB at slow and 47.4 dB at fast, so it reached the 46 dB aim at every corner (``signoff sim`` of the psrr bench on commit d3316a2 with a copy of the changed netlist). This was the second of three attempts at 46 dB, the first being the layout fix above. The 500 kOhm gate was halved in the same change, for the leakage below.

Supply rejection lost again when the bank was drawn
---------------------------------------------------

- Seen in the psrr bench with the op-amp and the first drawn bank extracted: 31.8 dB at tt in the 3.9 MOhm range, against 47.7 dB with the bank on its schematic (``signoff sim`` of a scratch configuration on the tree of commit d3316a2 with the bank's first script, which was not committed).
- Cause: split runs at fast, on copies of the extracted bank, brought the row back to 47.7 dB once every capacitance from a net at VDD level (vdd, the selects and their complements, en) to IN or a branch node was removed. The largest were 4.7 fF from IN's spine to the VDD spine beside it, and about 1 fF from each gate's select stub to the IN stubs running next to it.
- Fix, the third attempt: IN and the branch nodes keep to the east edge over the gates, with VSS spines on either side, and the nets at VDD level keep west of the gates. Each gate's poly strap lies under its device, so the selects leave downwards and IN and the branches upwards, and in each channel the quiet tracks come first, under a VSS track. IN now sees 0.02 fF to 0.08 fF from each select and 0.49 fF from vdd, and the branches about 1 fF from vdd. With the op-amp and the bank drawn the row reads 42.1 dB at fast, and with every leaf drawn 40.5 dB at fast, 41.2 dB at tt and 42.2 dB at slow (``signoff sim signoff/tia.toml psrr`` on commit cdf6c05).
- The row stays above the specification's 40 dB stretch limit but under the 46 dB aim. Split runs put the rest on the branch nodes' remaining coupling to vdd (removing it alone gives 46.2 dB at fast) and about 1 dB each on the drawn bias and trim leaves. The three attempts are spent, so the 46 dB aim stays unmet with every leaf drawn.

IN leakage of the feedback bank over 200 pA at fast, 125 C
-----------------------------------------------------------

- Seen in the bank_leakage bench of the first drawn bank: 290 pA at fast in the 3.9 MOhm range (285 pA on the schematic), against 200 pA (``signoff sim`` on the tree of commit d3316a2 with the bank's first script, which was not committed). The offset budget carries 200 pA of leakage into IN.
- Cause: the idle 500 kOhm gate (xgatelon, 5.6 um, two fingers) has its branch clamped to VSS and IN at 0.2 V on its other side, so it conducts about 236 pA below threshold. A copy of the netlist with that gate at 0.3 um read 49 pA in the same bench.
- Fix: xgatelon from 5.6 um to 2.8 um, with the same two fingers. Its on-resistance is 0.17 % of the branch at fast, 125 C (667 Ohm), and both rppd lengths were trimmed (73.64 um to 73.57 um, 287.6 um to 287.4 um) so that the branches stay at 500.0 kOhm and 3900 kOhm at tt, 27 C with their gates. The schematic bank then reads 159 pA at fast (``signoff sim`` of the bank_leakage bench on commit d3316a2 with a copy of the changed netlist), and the drawn bank 164 pA (signoff run of the leaves on commit 8909def). Doubling both W and L instead gave 137 pA but four times the gate area, which the supply rejection of the 500 kOhm range cannot afford.

Leaf layouts
------------

- bias: LVS found XMN0 at 16 um against 8 um. The function that splits a pattern into units divided each device's copies among the letters of one row only, so a mirror spread over two rows got two fingers a unit. ``units_of`` now takes the whole count of each device.
- trimdac: LVS found s0 to s4 open and t0 and t1 each missing a gate, because a Metal3 track spanned only its own stubs and stopped short of the Metal4 link that joins two bands. Each track now reaches its link.
- trimdac, fbank and lshift: DRC found Metal2 and Metal3 pads under the 0.144 um2 minimum area at lone via stacks and at the corner vias of guard rings. The kit module now puts 0.4 um pads on every metal that a stack passes through and on every ring corner.
- fbank: LVS shorted neighbouring strip heads, where an rhigh head in line with the rppd heads had a Metal1 jog to its lane. Those heads now go straight to the channel. The 500 kOhm strips, spread evenly over the column height, landed off the 5 nm grid until each position was snapped.
- downshift is drawn by the row builder in lshift.py, and make did not rebuild it after lshift.py changed, so one DRC run checked a stale cell. The Makefile now names that dependency.
- A whole number given as a length to the kit's PCells is read in metres. The netlist reader always gives floats, so no leaf is affected, but a script that passes a literal must write 8.0 and not 8.
- Two fault copies built at once by ``signoff run signoff/tia.toml`` broke each other: the kit's PCell library writes its modules to fixed names in the temporary folder while it loads and removes them again, and the second build found ``via_stack_code_pre.py`` gone. ``layout/kit.py`` now loads the library from a temporary folder of its own in every script. Four scripts started together then built cleanly four times in a row (by hand, on the change of commit 5356101), and the three fault copies of the CI run on commit 925a98c all built.

Operating points converged only through gmin stepping
-----------------------------------------------------

- Seen in every bench of the extracted channel on commit 9e6eb69: Newton from the zero start ended in NaN, and each operating point took 967 to 2,608 iterations of dynamic gmin stepping (4 s to 9 s). The trim bench's 200 runs of three operating points each were about half of the channel configuration's CPU time.
- Cause: nodes that run away from the zero start. IBIAS was an ideal 10 uA source into a node whose devices are all off there. With a real source in its place, the reference's own program and gate nodes, every cascode stack whose current source is on while its cascode gate is still at 0 V, and the latch nets of the lo and hi level shifters each did the same.
- Fix: the benches take IBIAS from a cascoded PMOS mirror on the PMIC's supply (``bias_reference`` in ``benches/lib/sense.inc``), which stops short of that supply as a real source does. ``tools/nodesets.py`` (``make nodesets``) writes ``benches/lib/nodesets.inc`` and ``nodesets_amplifier.inc`` from operating points of the extracted channel at tt, slow and fast, each value a straight line in vdd through the three corners, and leaves out every net that the trim code or leakage alone sets. Nodesets on the 233 analog nets alone still fell back to gmin stepping at slow, 125 C, sample 3, so the shifter nets are in too. 63 test operating points then converged in 19 to 41 iterations (24 on average), with offsets within 1.6 uV of those from gmin stepping. gmin stepping stays as the fallback: a fallback to a transient operating point gave an offset of 1,445 mV.
- The trim bench keeps one ngspice session for each sample and alters the code in it. Its 80 runs at tt took 1,421 s of CPU without nodesets and 237 s with nodesets and the session.
- DC sweeps ignore nodesets, so the sweeping decks (linearity, the detector's threshold) still start from gmin stepping.
- Every row at tt before and after, from ``signoff sim signoff/tia.toml`` of every bench at tt on a clean clone of each commit (9e6eb69 without any of these changes, 97c190c with the nodesets, the reference, the session and the steps below, and the repairs of the bank, trim DAC and bias row):

  ======================  ==========================  =========================  ======
  Row                     9e6eb69                     97c190c                    Unit  
  ======================  ==========================  =========================  ======
  transimpedance_500k     499.988                     499.988                    kOhm
  transimpedance_3m9      3899.97                     3900.03                    kOhm
  conversion_error_500k   0.11051                     0.11051                    %
  conversion_error_3m9    0.0809171                   0.0800528                  %
  wake                    20.5061 to 20.5062          20.5061 to 20.5062         us
  range_settle            11.4111 to 14.7555          11.6956 to 14.7465         us
  range_rail_margin       0.397332 to 0.421094        0.397426 to 0.421077       V
  offset_trimmed_27c      -0.424285 to 0.442952       -0.401653 to 0.393831      mV
  offset_trimmed          -0.557865 to 0.659469       -0.524397 to 0.60187       mV
  offset_sigma_untrimmed  0.606753                    0.607624                   mV
  trim_span_up            11.0337 to 17.7638          11.0417 to 17.7642         mV
  trim_span_down          11.7659 to 18.9443          11.7749 to 18.9439         mV
  pm_opamp                75.4233 to 77.3812          75.396 to 77.3599          deg
  pm_tia_500k             72.5834 to 79.3262          72.5996 to 79.3336         deg
  pm_tia_3m9              67.3682 to 80.3766          67.6065 to 79.8903         deg
  linearity_500k          9.25097e-05 to 0.000145824  8.58042e-05 to 0.00013249  % FS
  pd_supply_current       8.72221                     13.2374                    nA
  pd_output_leakage       1.10324                     1.85539                    nA
  active_supply_current   142.444                     142.445                    uA
  startup_powered_down    0.256565                    0.208137                   nA
  noise_3m9               270.576                     270.39                     uV rms
  psrr_100k               41.2145                     41.3275                    dB
  model_gain_500k         -0.000356459                -0.00035645                %
  model_gain_3m9          -0.000156455                -0.000156445               %
  sequencer_bench         0                           0
  sequencer_reset         0                           0
  flow_setup_slack        18.877                      18.877                     ns
  flow_hold_slack         0.125                       0.125                      ns
  flow_route_violations   0                           0
  wake_10na               20.5061 to 20.5062          20.5061 to 20.5062         us
  wake_500na              20.5061 to 20.5062          20.5061 to 20.5062         us
  ready_falls_on_range    3.65536                     3.64818                    ns
  ready_waits_for_vdd     0                           0
  ready_after_vdd         1                           1
  ======================  ==========================  =========================  ======

  Each cell gives the least and greatest value that the row's runs at tt printed. The channel configuration took 3,370 s of CPU for these benches at tt on 9e6eb69 and 1,204 s on 97c190c, each run on 2 cores beside the other. The power-down rows at tt, 125 C moved with the folded bank on ngspice's sparse solver: 9e6eb69 with only the fold applied reads 13.235 nA and 1.8555 nA, and with only the trim DAC's new dummies 8.7247 nA and 1.1032 nA. The same rows on KLU (below) read 9.752 nA and 1.103 nA with the fold and the detector, so at tt the power-down operating point, where many nodes are held by leakage alone, depends on the solver's path. At slow and at fast, where both rows are worst, the two solvers agree within 0.001 nA, and fast reads 29.20 nA and 2.84 nA against 27.6 nA and 2.84 nA before the fold and the detector (signoff run of 8909def). The trimmed offsets moved by up to 0.05 mV and the least range settling by 0.28 us. These runs do not separate the causes of those moves, since the bank and the trim DAC were redrawn in the same change, and the nodesets alone moved the offsets of 63 test operating points by at most 1.6 uV.

Transient steps were set by the print step
------------------------------------------

- Seen on commit 9e6eb69: the transient decks gave 20 ns as their print step and no largest step, so ngspice never stepped further than 20 ns, and range forced a largest step of 20 ns over 160 us.
- Fix: every transient deck of the channel printed at 100 ns and set no largest step, since the step control already follows the gate edges of a range change. Five decks have since gone further, below. wake records 45 us and range 100 us, which is what their figures read. The decks relax reltol from the configuration's 1e-4 (kept for the offsets) to 1e-3, since settling, currents and gains need a node to 0.1 % (convert to 5e-4, below).
- Figures under both settings at the corner where each is worst (``signoff sim`` of the one bench and corner):

  ==========================================  ===============  ===============
  Figure and corner                           Before           After
  ==========================================  ===============  ===============
  wake, slow, -40 C, 10 nA, OUT settled       11.6898 us       11.7241 us
  wake, same run, READY                       20.5063 us       20.5063 us
  range, fast, 125 C, settling (20 to 100 ns) 15.5766 us       15.6172 us
  range, fast, 125 C, rail margin             0.366693 V       0.366686 V
  range, slow, 125 C, settling                16.038 us        16.0458 us
  range, slow, 125 C, rail margin             0.429332 V       0.429334 V
  range, slow, 125 C, record 160 to 100 us    15.9016 us       15.9017 us
  range, fast, 125 C, record 160 to 100 us    13.3279 us       13.328 us
  wake, tt, 27 C, 0.25 uA, reltol 1e-3        14.7565 us       14.7569 us
  startup, fast, leakage, reltol 1e-3         1.08905 nA       1.08905 nA
  powerdown, fast, supply and leakage         27.5518 nA,      same
                                              2.84041 nA
  active, tt                                  142.445 uA       142.445 uA
  ==========================================  ===============  ===============

  The wake run at tt took 42 s of CPU before and 26 s after, and the wake record cut from 60 us to 45 us left every figure as it was. Settling is read on a 0.1 us print grid, so the 0.04 us moves of the range rows are within the figure's resolution.

Conversion deck stopped with a timestep too small
-------------------------------------------------

- Seen in the CI run on commit 947f13a: the convert deck at tt stopped at 40.93 us with "timestep too small" under reltol 1e-3, so both transimpedance rows and the fault check of the bank's planted fault failed. Every other row passed at every corner.
- Cause: OUT slews after the first current step, and at 1e-3 the step control could not settle on that edge.
- Fix: the convert deck relaxes reltol only to 5e-4. At tt it reads 499.988 kOhm and 3900.03 kOhm and errors of 0.11051 % and 0.0800528 %, the same as under 1e-4, in 62 s of CPU against 73 s. At fast the errors read 0.168334 % and 0.112396 %, as under 1e-3.
- Seen again in the CI run on commit 5abd62b, with the channel as the extracted macro: the copy with the bank's planted fault stopped at 40.88 us at tt under reltol 5e-4, so the fault was not caught. The same run by hand finished under reltol 2.5e-4 and under gmin 1e-11, and stopped again on the sparse solver. The deck now relaxes reltol only to 2.5e-4. ``signoff sim signoff/tia.toml convert`` on the macro then read the same figures at every corner as under 5e-4, to the last digit printed (499.988 kOhm and 3900.03 kOhm at tt, errors of 0.168334 % and 0.112396 % at fast).

Wake and VDD ramp decks stopped with a timestep too small
--------------------------------------------------------

- Seen in ``signoff run signoff/tia.toml --only spec`` on commit 6e0642c, the first run with the tighter rings and tracks of the small leaves: under reltol 1e-3 the wake run at slow, -40 C, 0.5 uA stopped at 10.19 us, while OUT slewed up through 0.9 V, and the vdd_ramp run at slow at 98.2 us, with VDD near 1.5 V. Both ended with "timestep too small", so wake_500na and both VDD ramp rows had no value. Every other row was met.
- Cause: the step control at 1e-3, as in the convert deck above. The same two runs, by hand in copies of their run folders, finished under reltol 5e-4, under reltol 1e-3 with gmin at 1e-11, and on the sparse solver.
- Fix: the wake and vdd_ramp decks relax reltol only to 5e-4. ``signoff sim signoff/tia.toml wake vdd_ramp`` at every corner then met every row, with the same figures where 1e-3 had given one: every wake row 20.5061 us to 20.5063 us (20.5062 us against 20.5061 us at tt, 27 C), and READY at 3.110 V, 3.000 V and 3.141 V of the VDD ramp at tt, slow and fast, as on commit bcff5cb. The failing wake run took 31 s of CPU to its end.

Channel rows over 60 CPU-minutes with the detector in
-----------------------------------------------------

- Seen in ``signoff run signoff/tia.toml --only spec`` on commit ab6ddd2 in a clean clone: 3,654 s user and 59 s system, 61.9 CPU-minutes, against 60. Every row was met. The new vdd_ramp bench took 4.9 minutes of it.
- Cause: ngspice's default sparse solver, and a largest step of 0.1 us in decks whose figures are averages over microseconds or edges of the sequencer.
- Fix: the channel configuration selects KLU. A wake run at slow, 27 C, repeated by hand in a copy of its run folder, took 31.0 s on KLU and 39.1 s on the sparse solver with the same 1,789 time points, and gave the same settling to the last digit. KLU has no .noise, so the noise deck and the model's amplifier deck go back to the sparse solver. The largest step is 0.25 us in wake and 0.5 us in powerdown, startup, no_ibias and vdd_ramp. With the steps alone, on the sparse solver, every figure of powerdown, startup and no_ibias at the three corners agreed within 0.0005 nA, vdd_ramp within 0.1 mV, and OUT's settling in the nine wake runs at slow within 0.013 us, with READY unchanged (``signoff sim`` of each bench on the tree of commit ab6ddd2 with the changed decks).
- Every row at every corner, sparse solver and 0.1 us steps against KLU and the new steps (``signoff run signoff/tia.toml --only spec`` in clean clones of commits ab6ddd2 and 28544c1): the trimmed offsets moved by at most 38 nV, the loop margins by at most 0.0006 degrees, start-up leakage by 0.0002 nA, linearity and supply rejection in the last printed digit, and no other row except power-down at tt, 125 C, which is discussed above. The whole rows took 56.0 CPU-minutes on 28544c1. The range deck then went to a largest step of 0.25 us as well, which moved its settling by 0.02 us and its rail margin by 50 uV at fast, 125 C and slow, 125 C (``signoff sim`` of the range bench on the tree of 28544c1 with the changed deck), and the rows took 51.1 CPU-minutes on commit bcff5cb.

Detector threshold spread over 20 samples
-----------------------------------------

- Seen in the first cut of the detector on its schematic (``signoff sim signoff/leaves.toml vddgood_threshold --schematic`` at every corner and temperature, runs not kept): the rising threshold spread from 2.733 V to 2.895 V with a sigma of 42 mV, 33 mV from the 2.70 V limit.
- Cause: the comparator's offset. The kit's rhigh mismatch (5 % um) puts about 18 mV of sigma on the divider by estimate, so most of it came from the 16 um2 input pair and the 8 um2 mirror.
- Fix: pair at 12 um by 3 um and mirror at 3 um by 6 um. The schematic then spread from 2.757 V to 2.875 V with a sigma of 31 mV, and the extracted detector from 2.759 V to 2.901 V over every corner, temperature and sample.

Detector decided late at slow
-----------------------------

- Seen in the vddgood_valid bench at slow on the schematic: 1.53 us to 1.67 us from the enable to a valid output with VDD 50 mV over each sample's threshold, against 2 us.
- Cause: out1 first rises with the pair's whole current while the mirror's diode charges, then falls on the pair's imbalance of a few nA from 3.5 mV of overdrive. At slow, -40 C the decision NMOS needs out1 down to about 0.75 V, and its 8 um2 gate was a large part of out1's load.
- Fix: the decision NMOS at 0.5 um by 1 um, which gave 0.59 us to 0.63 us on the schematic. The extraction's wiring took that to 1.66 us to 1.93 us, so the tail went from 0.6 uA to 0.9 uA, which gives 1.47 us to 1.68 us extracted. The detector then draws 4.58 uA at fast, 125 C, against its 5 uA row. Parking out1 low in power-down would have been faster, but out2 would then go high before out1 had risen, and with the hysteresis switched the detector could hold on to a VDD inside its hysteresis band.

Small leaves over their area budget
----------------------------------

- Seen in the leaves' configuration (signoff run on commit bcff5cb): the detector was 43.2 um by 67.8 um, 2,927 um2, and with the bias, trim DAC and five shifters the goal small_leaves_area_um2 read 14,085 um2 against 12,000 um2.
- Cause: the rows of guarded devices, not the devices. The detector's divider array takes about 630 um2 at the kit's least strip pitch and its transistors about 150 um2 of bare gate. Around them, every ring sat 1.2 um from its devices, and every row had a band of Metal3 tracks at 0.6 um pitch, one track for each net. In the bias those bands were about as tall as the rows themselves.
- First try: merging the detector's two NMOS rows into one, in a scratch copy of layout/vddgood.py with the divider array moved west to stay over the spines. The cell grew to 77.8 um by 60.4 um, 4,694 um2, because the merged row is far wider than the 42 um divider array, so it was not kept.
- Fix: the rings of the bias, the detector and the trim DAC's steering chain and inverters sit 0.6 um from their devices. A ring that close lies within the 0.27 um that TGO.b asks between the devices' thick oxide and any diffusion outside it, so the oxide now covers each such ring and reaches 0.27 um beyond it (TGO.a), and the well reaches 0.62 um beyond an N+ ring under it (NW.e1). Rings at 0.9 um, outside the oxide, were DRC-clean too in a scratch copy, but left the goal at 12,267 um2. Their Metal3 tracks are 0.2 um wide at 0.46 um pitch, which keeps 0.21 um to the Via2 pad on the next track, and in the bias and the detector nets whose spans lie 1 um apart share one track. The trim DAC's array keeps its 1.2 um ring, so its units see the same surroundings as before. The op-amp, bank and shifters are unchanged.
- The signoff run of the leaves on commit 6e0642c gives bias 55.7 um by 59.6 um (3,318 um2), trim DAC 83.8 um by 47.0 um (3,940 um2) and detector 42.0 um by 56.0 um (2,355 um2), so the goal reads 11,920 um2. DRC and LVS are clean, every row of the leaves and of the op-amp's configuration is met, and ``make nodesets`` wrote the same nodesets as before.

Channel macro
-------------

- LVS of the first macro found the down-shifter's vddl well open. The script drew each shifter's supply straps out to the spine from the column's width, which the narrower down-shifter does not reach. Each strap now starts at its own pin.
- DRC found Metal4 under its least area where the trim pins' tracks ended in a via at the east edge, and two Metal4 stubs 0.04 um apart where a trim DAC pin and an op-amp pin came down to the middle channel at nearly the same x. The trim tracks now end on Metal3, the channel refuses two stubs of different nets that overlap within a pitch, and the trim DAC and bias move in 0.2 um steps until their north pins clear the op-amp's south pins by a pitch.

READY back for two clocks after a short RANGE pulse
---------------------------------------------------

- Seen by the four-channel sequencer's bench, whose RANGE pulses of one clock were tried on rtl/seq.sv as well: READY fell with the pin, came back high 1 us later when the pin returned, and stayed high for 2 us until MAKE closed both gates. An ADC converting in that window would sample across the gate change.
- Cause: READY compared the active range with the RANGE pin alone, while the change that the pulse left in the synchroniser was still on its way to the state machine.
- Fix: READY also needs both synchroniser stages at the active range, as rtl/seq4.sv does. The cocotb bench has a case for the pulse (range_pulse), which fails on the old RTL, and the model follows. ``signoff sim signoff/tia.toml sequencer flow --corner tt`` then met every row (setup slack 18.888 ns, hold slack 0.133 ns, no route violation, 4,133.2 um2).


Two Icarus sequencers in one deck
---------------------------------

- Seen in the first four-channel switch deck, which woke a lone channel beside the macro through a second sequencer harness: ngspice stopped with a segmentation fault after "This VVP simulation has already run and can not be reused".
- Cause: Icarus runs one simulation per process, so a second d_cosim instance on ``ivlng`` cannot start in the same ngspice run.
- Fix: the lone channel takes its enables from one PWL source through a static pin, and only the macro's own sequencer runs in Icarus.


Four-channel sequencer in the flow
----------------------------------

- The first run of ``bash flow/run.sh seq4`` stopped in the timing step with "parasitics incomplete": four drivers had no parasitics. The clock tree builder had added four dummy loads (inv_1) to balance the tree, and their outputs have no net, so the SPEF holds nothing for them. ``flow/seq4.mk`` now passes the flow's tree arguments with ``-dont_use_dummy_load``.
- The same run had its core on the whole die (69.60 um by 71.82 um). It routed without violations, but the Metal1 rails reached 0.22 um and their vias to TopMetal1 0.63 um beyond the die, so the LEF's pins and obstructions lay partly outside its own outline. The floorplan cannot start the core less than a row above the die's edge, so the core now starts one row up and the die ends 0.63 um above the top rail. To fit the budget the outputs lost their port buffers and the hold margin went from 0.1 ns to 0.05 ns (``flow/seq4.mk``).


IN floated up in power-down at zero input
-----------------------------------------

- Seen in the wake_shared bench, which wakes the channel from zero input after another channel's output PMOS held OUT at VDD through 1 kOhm over the power-down: at fast, 125 C, IN sat at 1.37 V when EN rose, READY rose 21.0 us after EN with OUT near 0 V, and OUT came within 1 % of its final 0.20 V only 64.6 us after EN (``signoff sim signoff/tia.toml wake_shared`` on commit 5acf554, that run's record extended to 90.5 us). In the bench itself the record ends before OUT settles at fast, 125 C, and OUT settles 33.1 us after EN at fast, 27 C. The other seven runs met the row.
- Cause: in power-down both gates are open and both idle-branch clamps are off, so each branch node follows OUT, and nothing sinks IN but junctions and the sense mirror's off current. The gates' own leakage then sets IN: subthreshold current of the PMOS halves, whose gate, well and branch side all sit at VDD once OUT is there, when hot, and GIDL at the IN side of the PMOS halves, whose gates are at VDD, when cold. In an operating-point deck of the channel's schematic in power-down at fast, with OUT at VDD and zero input, IN reached 0.95 V at -40 C, 1.45 V at 27 C and 1.49 V at 125 C (a scratch deck outside the project, not kept). At enable the op-amp drives OUT to VSS, and IN can come back only through the 3.9 MOhm branch into its 10 pF.
- Tried first: each PMOS half as two PMOS in series with an NMOS to VSS at their middle, driven by the select's complement. In the same scratch deck this held IN at 57 mV at 125 C, but left it at 0.93 V at -40 C and 0.97 V at 27 C, because the GIDL of the PMOS at IN remains. ``signoff sim signoff/tia.toml wake_shared --schematic`` on that netlist gave no value at fast, -40 C and 27 C, where the record ended before OUT settled.
- Fix: an NMOS (0.3 um by 1 um) from IN to VSS, driven by the bank's inverted enable, holds IN at VSS while the amplifier is off, as a sense current does. It sits with the NMOS gates, next to IN. Drawn first with a 4 um gate, it widened their group so that the select spines moved over Cf_lo, so it was shortened. In the wake_shared bench IN is within 12 uV of VSS at EN, and OUT settles 12.0 us to 17.2 us after EN with READY at 21.0 us, at tt, slow and fast at -40, 27 and 125 C. IN's leakage with the amplifier on rises from 166.4 pA to 170.5 pA at fast (in_leakage, limit 200 pA). Power-down VDD current (29.5 nA) and OUT leakage (2.84 nA) at fast, 125 C are unchanged, the 3.9 MOhm loop margin at fast, 125 C reads 61.46 deg against 61.47 deg, and the rejection at 100 kHz at fast 40.07 dB against 40.04 dB. The figures before the clamp come from ``signoff sim`` of each bench on commit 5acf554, and those with it from the CI run on commit e9084ec.
