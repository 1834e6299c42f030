# okasense_tia

okasense_tia is a current-sense transimpedance channel for the housekeeping ADC of a multi-rail PMIC, built as a hard macro on IHP SG13G2. A regulator's sense mirror sinks current from IN. The op-amp holds IN at VREF (0.2 V) and supplies that current through the selected feedback resistor, so OUT = VREF + I·R with R = 500 kΩ or 3.9 MΩ. The analog part uses sg13_hv devices on VDD (3.0 to 3.6 V, -40 to 125 °C), and a sequencer on VDDL (1.2 V, 1 MHz clock) wakes it, changes range and raises READY. A VDD-good detector on the VDD side holds the sequencer's counts, and with them READY, until VDD has passed its threshold of 2.76 V to 2.90 V.

The op-amp is a PMOS-input folded cascode with a floating class-AB output stage. Its two output devices are also the tri-state switch. In power-down the output PMOS gate is pulled to VDD and the output NMOS gate to VSS, the feedback gates open, and IN is held at VSS. Nothing is in series with OUT, so several channels can share one ADC input.

Every analog leaf is drawn by its own script in `layout/`, and `layout/tia.py` places and wires them as one macro, `tia`. Every bench that places the channel simulates the macro's flat extraction. `doc/datasheet.rst` gives the channel's characteristics over the corners, with its curves, and sets the model's predictions beside the transistors. `spice/tia4.spice` puts four such channels on one OUT under one sequencer, which selects or scans them for a shared ADC input (Four-channel macro, below).

## Macro

![Channel macro](doc/tia_layout.png)

The analog channel is one hard macro of 246.6 µm by 252.8 µm (62,332 µm², signoff's tia.area_um2 on commit a1a2078). The shifters stand in a column on the west edge, which faces the sequencer block. The bank sits west of the op-amp, so that IN joins the bank's north-east corner to the op-amp's west edge within a few microns, and the bias, VDD-good detector and trim DAC sit in a row under them. The nets between the leaves run on Metal3 tracks in three channels, above, between and under the rows, with Metal4 lines between them. OUT runs on TopMetal1. IN and VREF run between VSS lines. IN crosses only VSS lines, and VREF meets nets at VDD level only where it crosses the middle channel at right angles on another metal, so the wiring adds 0.01 fF between IN and VDD, 0.12 fF between VREF and VDD and 0.001 fF between either branch node of the bank and VDD to what the leaves themselves have (flat extraction of the macro against the leaves' own extractions, commit a1a2078).

`make macro` writes `build/gds/tia.gds` and its LEF abstract `build/lef/tia.lef`. `layout/lef.py` writes the LEF from the GDS, with the size, one port for each pin and an obstruction over the whole macro on every metal from Metal1 to TopMetal2, apart from a 0.3 µm clearance around each pin. `signoff/macro.toml` holds the macro to zero DRC errors, an LVS match against `spice/tia.spice` and its leaves, a LEF that agrees with the layout, the wake row on its flat extraction at the three corners and an area of at most 70,000 µm². A strap between two leaves left off (`tests/faults/macro_trim_strap.patch`) is caught by LVS. The sequencer `seq` is a block of its own on VDDL, placed and routed by the OpenROAD flow and meant to sit beside the macro's west edge, and `rtl/tia_view.sv` is the view of both for digital simulation (Behavioural view, below).

| Pin | Edge | Layer |
|---|---|---|
| bias_en, amp_en, sel_lo, sel_hi, amp_ok, vddl | west | Metal3 |
| in, vref | north | Metal4 |
| out | south | TopMetal1, 2 µm |
| ibias | south | Metal4 |
| vdd, vss | south | Metal4, 2 µm |
| trim0 to trim4 | east | Metal3 |

## Block diagram

```
 IBIAS 10 uA --> bias --+--> opamp (tail, folding sinks, cascodes, class-AB stacks)
                        +--> trimdac --> opamp folding nodes
 TRIM[4:0] -------------> trimdac
                 +-- fbank: R 500k || Cf_lo -- gate_lo --+
        OUT <----+                                      +---- IN <-- sense mirror (10 pF)
                 +-- fbank: R 3.9M || Cf_hi -- gate_hi --+
                      (idle branch clamped to VSS while the amplifier is on, IN clamped to VSS while it is off)
 VREF 0.2 V --> opamp(+)   IN --> opamp(-)   opamp out --> OUT
 CLK RST_N EN RANGE --> seq (1.2 V) --> buffers --> lshift x4 --> bias_on amp_on lo_on hi_on
 VDD, VREF, bias_on --> vddgood: amp_on AND VDD good --> downshift --> seq (amp_ok)
 seq --> READY
```

| Cell | File | Function |
|---|---|---|
| `bias` | spice/bias.spice | Cascode mirrors from IBIAS, taken through a series switch that its enable closes, currents for the op-amp and trim DAC, parked in power-down; drawn by layout/bias.py |
| `opamp` | spice/opamp.spice | PMOS-input folded cascode, floating class-AB control, output pair as tri-state switch, cascode Miller compensation into the NMOS folding node; drawn by layout/opamp.py |
| `trimdac` | spice/trimdac.spice | 5-bit current steering into the folding nodes, every unit always steered to one side; drawn by layout/trimdac.py |
| `fbank` | spice/fbank.spice | rhigh in series with rppd (40 % rhigh, branches in spice/fbank_branches.spice), MIM feedback capacitors, gates on the IN side, idle-branch clamps, a clamp that holds IN at VSS in power-down; drawn by layout/fbank.py |
| `lshift` | spice/lshift.spice | 1.2 V to VDD shifter, output low while VDDL is missing; drawn by layout/lshift.py |
| `downshift` | spice/downshift.spice | VDD to 1.2 V shifter that returns amp_good as amp_ok; drawn by layout/downshift.py |
| `vddgood` | spice/vddgood.spice | VDD divider against VREF in a PMOS-input comparator with hysteresis, run by bias_on; passes amp_on only while VDD is above its threshold, and is low without bias; drawn by layout/vddgood.py |
| `tia` | spice/tia.spice | The channel, included by the benches; drawn as one macro by layout/tia.py |
| `seq` | rtl/seq.sv | Wake and range sequencer, READY counter |

Devices were sized from the gm/ID tables in `gmid/`, which `tools/gmid.py` generates from ngspice sweeps of sg13_hv_nmos and sg13_hv_pmos.

## Ports

| Pin | Domain | Direction | Function |
|---|---|---|---|
| VDD | 3.3 V | supply | analog supply, 3.0 to 3.6 V |
| VDDL | 1.2 V | supply | sequencer and shifter inputs, 1.08 to 1.32 V |
| VSS | | ground | common ground |
| IN | VDD | analog in | sense current, held at VREF, and at VSS in power-down |
| OUT | VDD | analog out | VREF + I·R, high impedance in power-down |
| VREF | VDD | analog in | 0.2 V reference, gates of the op-amp and of the VDD-good comparator only |
| IBIAS | VDD | analog in | 10 µA reference, sunk into an NMOS diode through a switch that is open in power-down |
| TRIM[4:0] | VDD | static in | offset trim code, 16 is the middle code, a higher code raises OUT |
| CLK | VDDL | in | 1 MHz |
| RST_N | VDDL | in | asynchronous reset, active low |
| EN | VDDL | in | channel enable, low is power-down |
| RANGE | VDDL | in | 0 selects 500 kΩ, 1 selects 3.9 MΩ |
| READY | VDDL | out | high when the output has settled, low at once when RANGE changes |

Current flowing out of IN is positive.

## Layout

Every analog leaf is drawn by a short script of its own in `layout/`. Each script reads its devices, sizes and nets from the leaf's netlist, places them in rows of the kit's PCells inside guard rings, and draws its own straps. The scripts share `layout/kit.py`, which holds the netlist reader, the PCell import, units, rings, via stacks, channel tracks and pins. `make layout` writes every leaf's GDS to `build/gds/`, and `make plots` draws the pictures below from it with `layout/plot.py`.

| Leaf | Script | Size (µm) | Area (µm²) | Budget (µm²) |
|---|---|---|---|---|
| opamp | layout/opamp.py | 121.4 × 154.3 | 18,734 | 25,000 |
| fbank | layout/fbank.py | 87.2 × 154.6 | 13,483 | 15,000, at most 3 to 1 |
| bias | layout/bias.py | 55.7 × 59.6 | 3,318 | |
| trimdac | layout/trimdac.py | 83.8 × 47.0 | 3,940 | |
| vddgood | layout/vddgood.py | 42.0 × 56.0 | 2,355 | |
| lshift (four in the channel) | layout/lshift.py | 14.5 × 35.4 | 513 | |
| downshift | layout/downshift.py | 7.3 × 35.4 | 257 | |
| bias, trimdac, vddgood and five shifters | | | 11,920 | 12,000 |

The areas are signoff's (CELL.area_um2 in the leaves' and the op-amp's configurations, signoff runs on commit 6e0642c). The bank is folded to 1.77 to 1. The goal small_leaves_area_um2 in `signoff/leaves.toml` holds the small leaves to their shared budget. They meet it because their rings sit 0.6 µm from the devices, under the devices' thick oxide, and their Metal3 tracks run at 0.46 µm pitch (`doc/failures.rst`). Every leaf together takes 44,137 µm² of the channel macro's 70,000 µm².

### Op-amp

![Op-amp layout](doc/opamp_layout.png)

- The input pair is 12 two-finger units a side in ABBA order, with dummies at both ends, in an NWell tied to the tail. The inputs leave west from the top row, each between two tail lines, so that no spine passes them. The extraction gives inn 50.5 fF and inp 50.0 fF to tail (`signoff extract signoff/opamp.toml opamp` on commit 8909def).
- The folding sinks are split over two rows around their diode (ABBA X ABBA over BAABBAABBA), and the top mirror over two rows in cross-coupled ABBA order, so both halves of each pair share the row and column centroids. Every matched device has the same orientation and gate direction.
- The output PMOS and NMOS sit at the east edge beside OUT, each inside a second ring of the other tie.
- The two Miller capacitors lie over the sink and mirror rows. Their top plates join on TopMetal1 and go west to the trimb spine, and their bottom plates join on Metal5 and come down to OUT at the east edge, so OUT never reaches the spines.

| Edge | Ports | Faces |
|---|---|---|
| west | inn, inp (Metal3) | IN and VREF |
| east | out (Metal3) | OUT |
| south | vdd, vss, en, itail, isink, icasp, icasn, iabp, iabn, trima, trimb (Metal4, about 9 µm apart) | bias, trim DAC, shifters |

### Other leaves

![Feedback bank](doc/fbank_layout.png) ![Bias](doc/bias_layout.png) ![Trim DAC](doc/trimdac_layout.png) ![VDD-good detector](doc/vddgood_layout.png) ![Level shifter](doc/lshift_layout.png) ![Down-shifter](doc/downshift_layout.png)

- **fbank**: one column for each segment, an rhigh strip and its rppd strip, all vertical, with a full-length dummy rppd strip at each edge. The 3.9 MΩ branch is 52 segments in a serpentine split either side of the eight 500 kΩ columns, so that the bank sits beside the op-amp at 1.77 to 1. Cf_lo and Cf_hi sit side by side above the array, and the gates with their logic at the top, next to IN, with IN's power-down clamp beside the NMOS gates. OUT leaves south on TopMetal1, IN and the control pins north. IN and the branch nodes keep to the east edge over the gates, between VSS spines, and each gate's poly strap lies under the device so that the selects leave away from IN (`doc/failures.rst`).
- **bias**: each output mirror interdigitated with its reference diode over two NMOS rows and one PMOS row, dummies at the row ends, and the cascodes in rows of their own in the same order. The input switch (four fingers) sits in a ring of its own at the west end of the top row, the op-amp's currents leave north and ibias, en and the supplies south.
- **trimdac**: the 14-unit reference and the 31 unit sources in one array of five columns and nine rows, the 1-unit source at the centre and every other weight in pairs placed point-symmetric about it, with a dummy row above and below and a dummy at each row end. Every dummy is a whole 1 µm by 10 µm unit, so the edge units see the same surroundings as the inner ones. The steering switches and the bit inverters share one row beside the array. t0 to t4 leave north, outa and outb east.
- **vddgood**: the 17 divider strips and two dummies in one array of equal-direction rhigh strips at the top, the short hysteresis strip inside it, and the transistors in four rows below, with the input pair in ABBA order and the mirror side by side, each between dummies. Every port leaves south on Metal4.
- **lshift** and **downshift**: one height each, with vss, vddl and vdd straps across the cell, in on the west edge and out on the east. The lv input inverter sits in its own ring, and the shifter's 5 µm MIM capacitor lies over its PMOS rows.

The leaves' own configuration `signoff/leaves.toml` holds each of them to zero DRC errors, an LVS match and rows on that leaf alone (signoff run on commit 6e0642c):

| Row | Limit | Extracted | Corners |
|---|---|---|---|
| bias_ratio_error | ≤ 3 % | 0.39 % (fast) | tt, slow, fast, each output at the op-amp's voltage at that corner |
| trimdac_dnl | ≤ 0.5 step | 0.134 step (sample 9) | tt, 20 mismatch samples |
| in_leakage | ≤ 200 pA | 170.5 pA | fast (ff, 3.6 V, 125 °C), each range, OUT 0.2 V to VDD - 0.2 V |
| lshift_delay | ≤ 100 ns | 3.2 ns (slow) | slow, fast |
| lshift_static | ≤ 10 nA | 5.0 nA (fast) | slow, fast |
| downshift_delay | ≤ 100 ns | 6.3 ns (slow) | slow, fast |
| downshift_static | ≤ 10 nA | 0.23 nA (fast) | slow, fast |
| vddgood_rising_min, vddgood_rising_max | 2.70 V to 2.95 V | 2.775 V to 2.893 V | tt, slow, fast at -40, 27 and 125 °C, 20 mismatch samples each |
| vddgood_hysteresis | ≥ 30 mV | 52 mV (tt, 27 °C) | as the threshold |
| vddgood_current | ≤ 5 µA | 4.58 µA (fast, 125 °C) | tt, slow, fast at -40, 27 and 125 °C |
| vddgood_low_below_threshold | ≤ 0.3 V | 0.049 V | DC sweep of VDD from 0 to 2.65 V, as the current (N3) |
| vddgood_low_without_ibias | ≤ 0.3 V | 0.049 V | DC sweep of VDD from 0 to 3.6 V with IBIAS at 0, as the current (N3) |
| vddgood_valid | ≤ 2 µs | 1.47 µs (sample 2) | slow, 20 mismatch samples, VDD 50 mV over each sample's threshold (N5) |

The in_leakage figure includes IN's power-down clamp, which adds 4 pA once it is off (CI run on commit e9084ec). The trim DAC row read 0.121 step on commit 8909def, when its end dummies were 1 µm long, and 0.132 step on commit bcff5cb with the dummies drawn as whole units. On commit bcff5cb, before the rings and tracks were tightened, the detector's threshold spread from 2.759 V to 2.901 V, its hysteresis was at least 58 mV and it was valid within 1.68 µs. The planted fault tests/faults/vddgood_divider_tap.patch lengthens the divider's lower strips, which puts the rising threshold at about 2.39 V, and the vddgood_rising_min row catches it.

`signoff/opamp.toml` now finds every cell of its bench drawn, and gives SIGNOFF PASS: zero DRC errors, an LVS match of the op-amp, bias and trim DAC, and a follower margin of 72.9° into 20 pF at its worst, fast, -40 °C (signoff run on commit 6e0642c).

## Model

`okasense/model.py` is a model of the channel written as its equations: the transimpedance of each branch with its gate and the op-amp's finite gain, a second-order loop for wake and range settling, the output noise from the branch's thermal noise and the op-amp's input noise times the noise gain, and the production trim. The model bench (`python3 -m okasense.modelbench`) runs three block decks from `benches/model` at each corner through signoff's header and netlist:

| Deck | Gives the model |
|---|---|
| bank | replica branch resistors, gate on-resistance, feedback capacitors and the bank's leakage into IN |
| amplifier | open-loop gain, unity-gain frequency, trim step per code, offset and input noise density of the op-amp with its bias and trim DAC |
| channel | transimpedance of the transistor channel in each range, from DC runs at two currents |

It writes the parameters to `model_parameters.json` in its run folder, reads them back, and prints the model's error against the channel (the model_gain rows) beside its predictions of wake and range settling, output noise and trimmed offset. `doc/datasheet.rst` compares those with the transistor benches. `make trim-yield` runs the model of the production trim over 1000 fixed-seed samples on the last signoff run and writes `doc/trim_yield.rst`, with the trim bench's own 20 samples beside them.

### Behavioural view

`rtl/tia_view.sv` is the channel's view for digital simulation. It runs the sequencer of `rtl/seq.sv` and writes the analog part as the model's equations in `rtl/tia_macro_view.sv`, so OUT settles to VREF + OFFSET + (TRIM − 16) · CODE_STEP + I · Z through the model's second-order loop in the wake-up, MAKE and BREAK. The loop is stepped every 10 ns and at every pin change, and VDD is taken as good. The parameters carry the model's names (LOW_RESISTANCE, LOW_GATE, LOW_CAPACITANCE, the same for HIGH, OPEN_LOOP_GAIN, UNITY_HZ, OFFSET, CODE_STEP, LEAKAGE) and default to the model bench's tt figures, with VREF, SOURCE_CAPACITANCE, TIME_STEP_NS and RETURN_DELAY_NS beside them. They are declared once, in `rtl/tia_view_parameters.svh`, which every view includes. A real port cannot float, so views that share an ADC net meet in `rtl/adc_bus.sv`, which passes the one driven voltage, gives NaN while none drives and raises conflict with an `$error` when two or more do (N4). `tests/test_view.py` runs the cocotb bench in `benches/view` on the model's tt and slow parameters. It holds OUT's final value to the model within 10 µV and its 1 % settling after EN and after RANGE within one 10 ns step, and puts four views on one net, where at most one may drive, the net must read NaN in the break-before-make gap and an overlap must be flagged. The view adds these ports to the macro's logic pins:

| Port | Type | Function |
|---|---|---|
| in_current | real input | current out of IN (A) |
| out_voltage | real output | OUT (V), held at its last value while out_driven is low |
| out_driven | output | high while the output stage is on |

`rtl/tia4_view.sv` is the view of the four-channel macro. It runs `rtl/seq4.sv` unchanged on four `tia_macro_view` channels, which follow its enables, and meets their outputs in `adc_bus`. While no channel drives, the ADC input keeps the OUT of the channel that drove last, and the next channel starts its loop from there (a lone `tia_view` starts from VREF). `okasense.model.channel_switch` takes a switch the same way, as a wake of the new channel from the old one's OUT with CH in place of EN. Between 0.5 µA and 10 nA in 3.9 MΩ it gives READY 20.5 µs after CH both ways, with OUT within 1 % after 11.6 µs going down and 13.4 µs going up (model bench at tt, signoff run on commit 6e0642c).

| Port | Type | Function |
|---|---|---|
| CLK | input | 1 MHz |
| RST_N | input | asynchronous reset, active low |
| EN | input | low powers every channel down |
| CH[1:0] | input | selected channel in select mode |
| RANGE[3:0] | input | one bit per channel, 0 selects 500 kΩ, 1 selects 3.9 MΩ |
| SCAN | input | high for scan mode |
| DONE | input | end of conversion from the ADC, any width |
| TRIM[0:3][4:0] | input | offset trim code of each channel |
| READY | output | high when the selected channel has settled |
| READY_CH[1:0] | output | channel that READY belongs to |
| in_current[0:3] | real input | current out of each channel's IN (A) |
| out_voltage | real output | OUT (V), NaN while no channel or more than one channel drives |
| out_driven | output | high while any channel's output stage is on |

`tests/test_view4.py` runs the cocotb bench in `benches/view4` on those tt parameters with four different currents. In scan mode an ADC model samples OUT whenever READY is high and ends each conversion with a DONE pulse of 20 ns, 0.5 µs or 3 µs at a random phase (fixed seed), over two rounds. Each channel must be sampled once and in order, within 0.1 % of the model's final OUT. At every change of OUT, READY or out_driven, at most one view may drive, OUT must be NaN while none does, and READY must never be high while its tagged view is off. A switch from channel 0 to 1 and back in select mode must match `channel_switch` within one 10 ns step.

## Sequencer

`rtl/seq.sv` is the wake and range sequencer. EN and RANGE pass two-flop synchronisers, and so does amp_ok, which is amp_en returned from the VDD side through the VDD-good detector. The bias runs 2 clocks alone, then the amplifier wakes with both gates closed for 3 clocks, and READY rises after 14 clocks with amp_ok high. A RANGE change drops READY at once, closes both gates for 4 clocks (make) and then opens the old one (break), and READY returns after another 14 clocks. READY also stays low while a RANGE change is still in the synchroniser, so a RANGE pulse of one clock cannot raise it again just before MAKE. READY rises 20.5 µs after EN (signoff run of 5a925e7). OUT settles at least 3.6 µs before it at every corner, in the wake bench and from zero input after another channel held OUT at VDD (CI run on commit e9084ec), and at least 2.9 µs before it at every crossing (`make crossings` on b02435d).

- `benches/seq` holds a self-checking cocotb testbench in Icarus. A Python model of the counts (`seq_model.py`) is compared with the five outputs at every clock edge and pin change, over 35 tests: EN on both sides of a clock edge, RANGE just after an edge in both directions, amp_ok held low and dropped in AMP and BREAK, EN dropped and RST_N asserted in every state.
- `benches/seq/reset_tb.sv` checks in Icarus that no output is unknown in or after reset, with every input left at X or Z.
- `python3 -m okasense.seqbench` runs both and prints the failed tests and the unknown outputs for the sequencer rows.
- `flow/run.sh` takes `rtl/seq.sv` through the kit's stock OpenROAD flow on sg13g2_stdcell at 1 MHz with the slow and fast Liberty corners, then times the routed block at both corners with a 5 % derate and reads the detailed-route violations. It also writes the block's abstract LEF, reads it back into OpenROAD with the kit's technology LEF, checks its pins against the routed netlist's ports and the two supplies, and leaves `seq.lef` and `seq.gds` in the bench's run folder. The block's area is read from the LEF (flow_block_area).
- The block has no power ring. Metal1 rails on the rows are joined to vertical TopMetal1 straps, which are the VDD and VSS pins of the LEF, so the block leaves TopMetal2 free for the supplies above it (`flow/pdn.tcl`). The core is 124 sites by 15 rows (59.52 µm by 56.70 µm), sized from the 1,994 µm² of cells that synthesis gives, and the die adds five sites on either side and one row above and below for the pins. The die is 64.32 µm by 64.26 µm, 4,133 µm² against the block's budget of 5,000 µm². After the clock tree and repair it holds 128 cells on 64 % of the core, routes with no violation, and keeps 18.885 ns of setup slack and 0.136 ns of hold slack (`signoff sim signoff/tia.toml flow --corner tt` on a81430e). That bench took 72 s user and 17 s system under `/usr/bin/time`, against 69 s and 17 s for the power-ring floorplan on 1f57f13.

### Four-channel sequencer

`rtl/seq4.sv` is the sequencer of the four-channel macro (tia4), in which four channels share OUT and each has its own IN, TRIM and RANGE bit. One channel at a time is selected and runs the sequence of `seq` with the same counts: 2 clocks of BIAS, 3 clocks of AMP with both gates closed, 14 clocks with amp_ok before READY, and MAKE and BREAK when its RANGE bit changes. Every output of the other channels is low. EN, CH, SCAN and each RANGE bit pass two-flop synchronisers. Only the selected channel's amp_ok is synchronised, and the 2 clocks of BIAS flush it after a channel change.

| Port | Direction | Function |
|---|---|---|
| clk | in | 1 MHz |
| rst_n | in | asynchronous reset, active low |
| en | in | low powers every channel down |
| ch[1:0] | in | selected channel in select mode |
| range_hi[3:0] | in | RANGE of each channel, 0 selects 500 kΩ, 1 selects 3.9 MΩ |
| scan | in | high for scan mode |
| done | in | end of conversion from the ADC, any width |
| amp_ok[3:0] | in | amp_en of each channel returned from its VDD side |
| bias_en[3:0], amp_en[3:0], sel_lo[3:0], sel_hi[3:0] | out | enables of each channel, as in `seq` |
| ready | out | high when the selected channel has settled |
| ready_ch[1:0] | out | channel that READY belongs to |

In select mode (scan low) CH picks the channel. A change of CH drops READY at once. Once it is synchronised, the old channel is switched off and the new one starts in BIAS, so the old amp_en falls 2 µs before the new one rises, and READY returns 21 clocks after the change, as after EN. A skewed two-bit change costs one more clock in BIAS. A RANGE change of an idle channel has no effect until that channel's next wake.

In scan mode the sequencer steps through channels 0, 1, 2, 3, 0 on each DONE and tags READY with ready_ch. DONE clocks a capture flop, which is armed only while READY is high, so a pulse of any width counts once and a DONE while READY is low is ignored (N2). The flop drops READY at once, and its synchronised rising edge steps the channel and clears it. Entering scan mode keeps the selected channel, and leaving it returns to CH. DONE is ignored in select mode.

READY stays low while a changed CH, SCAN or RANGE bit of the selected channel passes its synchroniser, even if the pin has returned, so READY never rises in the clock before the sequencer acts on the change. A DONE that is taken while EN is low clears the flop without a step, and the next wake returns to the same channel.

- `benches/seq4` holds a self-checking cocotb testbench in Icarus. A Python model of the counts (`seq4_model.py`) is compared with every output at every clock edge and pin change, over 35 tests. In every test the bench also checks that no channel's amp_en rises less than 2 µs after another channel's fell, and that READY is never high while the amp_en of the channel in ready_ch is low.
- The tests wake each channel, change CH between settled channels (twice with skewed bits), change it in every state of the sequence and change it back within a clock. They change RANGE of the selected channel, pulse it for one clock and change it on idle channels, and hold the idle channels' amp_ok high.
- The scan tests run an ADC model that samples whenever READY is high, converts for 1 to 4 µs and ends with a DONE pulse of 20 ns, 0.5 µs or 3 µs at a random phase (fixed seed), with and without a stray DONE while READY is low. Over two rounds each channel must be sampled once, in order, and READY must fall in the time step of DONE. Further tests cover DONE in select mode, entry to and exit from scan mode, and EN and RST_N in scan mode.
- `benches/seq4/reset_tb.sv` checks in Icarus that no output is unknown in or after reset, with every input left at X or Z and DONE moved between X and 1.
- `python3 -m okasense.seq4bench` runs both and prints sequencer4_bench (failed tests) and sequencer4_reset (unknown output bits), and `--rtl` runs another source. `tests/test_seq4bench.py` runs it in `make test`, checks that the counts in `rtl/seq4.sv`, `rtl/seq.sv` and the model agree, and runs the planted fault (Planted faults, below).
- The bench took 2.2 s user and 0.2 s system under `/usr/bin/time`, and `tests/test_seq4bench.py`, which runs it twice, 5.8 s user and 0.5 s system.

`bash flow/run.sh seq4` takes the block through the flow of `seq`, with its floorplan in `flow/seq4.mk` and its constraints in `flow/seq4.sdc`. The settings that both blocks share (corners, tracks, clock tree, fill and the supply grid of `flow/pdn.tcl`) are in `flow/common.mk`, and `bash flow/run.sh` with no argument still runs `seq`. Yosys with the kit's typical Liberty (synth, dfflibmap and abc) estimated 3,932 µm² of cells, but the flow's synthesis, whose ABC script maps for speed, gives 4,235 µm², 85 % of the budget. The counters are kept as narrow as their counts for that reason. To fit the budget of 5,000 µm²:

- the core spans the die in x and holds 124 sites by 21 rows (4,725 µm²),
- the outputs have no port buffers (the inputs keep theirs),
- the clock tree has no dummy loads,
- hold is repaired 0.05 ns beyond zero instead of 0.1 ns, which saves 11 delay cells.

The bottom row stays empty, because the floorplan starts the core on a multiple of the row height, and the die ends 0.63 µm above the top rail, where the vias to the TopMetal1 straps end, so no shape lies outside the LEF's outline. The rails reach the west and east edges, so the LEF lists their ends as VDD and VSS pin shapes on Metal1 beside the straps.

DONE is a clock of its own in `flow/seq4.sdc`, and the capture flop is the only register on it. Both crossings between DONE and CLK are bounded at 20 ns as wires, like the asynchronous inputs, and get no hold or removal check. These are the flop into its synchroniser (done_meta), and the arming by READY and the clear from done_clear into the flop. The flop's path to READY takes the 200 ns output bound, and its path back to its own input is timed at DONE's shortest pulse of 20 ns. `check_setup` is clean, and in the routed block every register input and every output ends a timed path at the slow corner, apart from en_meta's input, which is tied high. Apart from the first synchroniser stages and the clear pins, which lose hold and removal through the input exceptions as in `seq`, the only hold checks that the exceptions remove are those of done_meta and of the capture flop's clear.

| Figure (flow on ea8445a) | seq4 | Bound |
|---|---|---|
| die | 59.52 µm by 83.79 µm, 4,987.2 µm² | ≤ 5,000 µm² |
| cells | 237 (53 flops, 9 clock buffers, 13 input buffers), 4,472 µm², 95 % of the core | |
| setup slack, slow | 17.639 ns | ≥ 0 |
| hold slack, fast | 0.068 ns | ≥ 0 |
| route violations | 0 | 0 |

The worst setup path runs from the channel register through READY to the capture flop's input, 2.2 ns of its 20 ns bound, and the worst hold path is the amp_ok synchroniser pair. About 250 µm² of the core is free, so a change that adds more than a few cells will not fit this floorplan. The run took 165.5 s user and 19.3 s system under `/usr/bin/time`. `bash flow/run.sh` on the same commit gave the figures of `seq` unchanged (18.888 ns, 0.133 ns, no violation, 4,133.2 µm²), with the same netlist, DEF and LEF as on f85085f.

## Four-channel macro

`spice/tia4.spice` is the four-channel macro, tia4: four channel macros (`tia`, as drawn) on one OUT, run by the four-channel sequencer. The channels share OUT, VREF, IBIAS, VDD, VDDL, VSS, CLK and RST_N, and each has its own IN, TRIM[4:0] and RANGE bit. Only one channel's output stage is on at a time, so the ADC input sees one driver and no switch in series. tia4 has no layout of its own yet. Its benches simulate four copies of the channel macro's flat extraction, `rtl/seq4.sv` in Icarus through d_cosim (`benches/lib/seq4.inc`, with an sg13g2_buf_1 from the kit's layout on each of the 16 enables), and the IBIAS dump below. The wiring between the channels is not drawn, so `spice/tia4.spice` carries estimated loads for a row of four channels: 40 fF on OUT, 90 fF each on VREF and IBIAS, and 5 fF to 100 fF on each channel's enables and amp_ok, growing with its distance from the sequencer.

```
 CLK RST_N EN CH[1:0] SCAN DONE RANGE[3:0] --> seq4 (VDDL) --> READY, READY_CH[1:0]
   seq4 --> buffers --> bias_en, amp_en, sel_lo, sel_hi of each channel
   amp_ok of each channel --> seq4
 IN0, TRIM0[4:0] --> tia 0 --+
 IN1, TRIM1[4:0] --> tia 1 --+--> OUT --> ADC input (one output stage on at a time)
 IN2, TRIM2[4:0] --> tia 2 --+
 IN3, TRIM3[4:0] --> tia 3 --+
 VREF, IBIAS, VDD, VDDL, VSS --> every channel
 bias_en[3:0] --> NOR4 --> lshift --> dump NMOS: sinks IBIAS while no channel is biased
```

| Pin | Domain | Direction | Function |
|---|---|---|---|
| VDD, VDDL, VSS | | supply | as in one channel |
| OUT | VDD | analog out | the selected channel's VREF + I·R, high impedance with EN low |
| VREF | VDD | analog in | 0.2 V, shared by the four channels |
| IBIAS | VDD | analog in | 10 µA reference, shared: the biased channel takes it, and the dump sinks it while none is biased |
| IN0 to IN3 | VDD | analog in | sense current of each channel |
| TRIM0[4:0] to TRIM3[4:0] | VDD | static in | offset trim code of each channel |
| CLK, RST_N, EN | VDDL | in | as in one channel, EN for the whole macro |
| CH[1:0] | VDDL | in | selected channel in select mode |
| RANGE[3:0] | VDDL | in | range of each channel, 0 selects 500 kΩ, 1 selects 3.9 MΩ |
| SCAN | VDDL | in | high for scan mode |
| DONE | VDDL | in | end of conversion from the ADC, any width |
| READY | VDDL | out | high when the selected channel has settled |
| READY_CH[1:0] | VDDL | out | channel that READY belongs to |

### Shared bias (N1)

An idle channel must not load IBIAS, or the selected channel loses its bias. Each channel's bias leaf takes IBIAS through an NMOS switch (4 µm by 0.5 µm, 6 mV at 10 µA at slow) that its own bias_en closes, and its parking of the reference diode, the start-up device and the cascode-gate mirrors sits on the inner side of that switch. While no channel is biased, the reference would otherwise rise to its compliance, so one dump NMOS on the pin side, driven through a NOR of the four bias_en and a level shifter, sinks it and keeps it near VSS (20.3 mV at fast, 125 °C). The switch is part of the channel macro, so a lone channel in power-down leaves IBIAS open, and its reference sits at its compliance until EN rises. With the switch the single channel meets its 35 rows at tt, slow and fast, and the leaves' configuration passes with the bias leaf at 3,318 µm² as before (CI run on commit 1c05977). The leaves' bias_ratio_error reads 0.25 %, 0.17 % and 0.39 % at tt, slow and fast (`signoff sim signoff/leaves.toml bias_ratio` on commit 145120a).

### Switch and scan timing

![Channel switch](doc/switch.png)

In select mode a change of CH drops READY at once. Once the change has passed its synchroniser, the old channel's amp_en falls, the new channel wakes through BIAS and AMP, and its amp_en rises 2 µs after the old one fell. READY returns 20.5 µs after the change, as after EN. The new channel's OUT starts from the level that the old channel left on the ADC input and settles well before READY: between 10 nA and 0.5 µA in 3.9 MΩ it is within 1 % of its final 11.8 µs to 15.5 µs after the change at the three corners. A RANGE change of the selected channel works as in one channel, and an idle channel's RANGE takes effect at its next wake.

In scan mode the sequencer wakes channel 0 at EN and steps to the next channel on each DONE. DONE drops READY within a few nanoseconds, the old channel's amp_en falls 3 µs later, once the capture flop's synchroniser has passed DONE to the state machine, and the next channel's amp_en rises 2 µs after that. READY rises 21 µs after DONE with READY_CH naming the channel, so a scan of the four channels takes four times 21 µs plus the ADC's conversion time (scan bench at tt, commit 4615430).

The rows of `signoff/tia4.toml` are our own (the specification has no four-channel rows). The figures below come from `signoff run signoff/tia4.toml --only spec` on commit 4615430 in a clean clone on 8 cores, with the estimated wire loads of `spice/tia4.spice`, where all 16 rows were met. It took 2,787 s user and 26 s system, 46.9 CPU-minutes against the 90 allowed (9 min 10 s). The whole configuration, with its planted fault, gave SIGNOFF PASS on commit bca3788 without the wire loads, with the same figures to three digits except scan_sample at fast (0.110 % there, 0.111 % here), and with them in the CI run on commit 698eef0. tia4 has no layout of its own yet, and `signoff/pending` says so.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| channel_switch | ≤ 25 µs | 20.5 µs | 20.5 µs | 20.5 µs |
| break_before_make | ≥ 1 µs | 1.98 µs | 1.98 µs | 1.98 µs |
| idle_input_step | ≤ 0.5 mV | 0.010 mV | 0.011 mV | 0.009 mV |
| shared_bias_tail (N1) | ≤ 2 % | 0.000004 % | 0.000004 % | 0.0047 % |
| active_current | ≤ 360 µA | 129.8 µA | | |
| powerdown_current | ≤ 800 nA | | | 118.8 nA |
| powerdown_ready | READY low | | | low |
| scan_failures | 0 | 0 | 0 | 0 |
| scan_sample | ≤ 1 % | 0.026 % | 0.023 % | 0.111 % |
| model_switch | ≤ 1 µs | 0.006 µs | 0.006 µs | 0.006 µs |
| sequencer4_bench | 0 failed tests | 0 of 35 | | |
| sequencer4_reset | 0 unknown outputs | 0 | | |
| seq4_flow_setup_slack | ≥ 0 ns | 17.639 ns | | |
| seq4_flow_hold_slack | ≥ 0 ns | 0.068 ns | | |
| seq4_flow_route_violations | 0 | 0 | | |
| seq4_flow_block_area | ≤ 5,000 µm² | 4,987.2 µm² | | |

- channel_switch is CH changed from channel 1 at 10 nA to channel 0 at 0.5 µA and back, both in 3.9 MΩ: READY high with the new channel's OUT within 1 % of its final. READY sets it both ways at every corner.
- idle_input_step is the largest move of the selected channel's OUT in the 10 µs after channel 2's IN steps from 0 to 5 µA. An idle channel holds its IN at VSS, so the step barely reaches the shared nets. Its figures come from the CI run on commit e9084ec.
- shared_bias_tail compares the selected channel's op-amp tail current (the sum of the extracted tail devices) with that of a lone channel on its own supply and 10 µA reference in the same deck, averaged from 35 µs to 40 µs, once both have settled. The lone channel's enables rise together at 5 µs from one PWL source, because Icarus runs one sequencer per ngspice run (`doc/failures.rst`).
- powerdown_current is the VDD current of the four channels, the dump and its shifter, averaged from 12 µs to 17 µs after EN falls, after channel 0 has woken, with IBIAS applied.
- scan_sample is each sample, OUT at READY's rise, against its channel's OUT when DONE ends the conversion 5 µs later. The four channels carry 0.5 µA, 10 nA, 2 µA and 0.1 µA, the third in 500 kΩ, and the ADC's DONE pulse is 20 ns, the shortest that the sequencer must catch.
- model_switch compares `okasense.model.channel_switch`, with parameters from the model bench's block runs at the same corner, with the switch bench. Both are set by READY. OUT's own settling is modelled less closely: the model reads from 1.6 µs earlier (fast, to 10 nA) to 6.1 µs later (slow, to 10 nA) than the transistors, as in the wake (`doc/datasheet.rst`), because it leaves out the channel's kick at enable and the gates' charge. Its latest, 18.1 µs at slow, is still before READY.

## Results

The column with every leaf extracted comes from `signoff run signoff/tia.toml --only spec` on commit 5a925e7 in a clean clone, with every analog leaf extracted from its layout, the VDD-good detector in the path of amp_ok, the kit's buffers from the kit's layout, and estimated wire loads only on the nets between the leaves. Every row is met. The macro column comes from the same command on commit 5abd62b in a clean clone, with the channel simulated as the flat extraction of the drawn macro, and every row is met there too. The loop rows must open the loop, which the macro cannot, so their benches place the leaves themselves: pm_opamp runs on the op-amp leaf, and the TIA margins on the leaves with the macro's own wiring capacitance on IN, OUT, VREF and the enables (each net's capacitance in the macro's extraction less that in the leaves'). The op-amp column comes from the signoff run on commit 526c7ca, with the op-amp extracted and the other blocks on the schematic, and the schematic column from `signoff sim signoff/tia.toml BENCH --schematic` for every bench on commit 347ab5e, with the model bench on 526c7ca. Both predate the halved range gates, which account for the larger conversion error (the gates' on-resistance is part of it) and for part of the change in supply rejection. Every run covers the tt, slow (ss, 3.0 V, -40 °C, resistors and capacitors wcs) and fast (ff, 3.6 V, 125 °C, bcs) corners. Rows with temperatures run at -40, 27 and 125 °C at every corner, and offset rows use 20 fixed-seed mismatch samples.

| Row | Limit | Schematic | Op-amp extracted | Every leaf extracted, with the detector | Macro extracted | Worst corner (macro) |
|---|---|---|---|---|---|---|
| transimpedance_500k | 490 to 510 kΩ | 499.99 kΩ | 499.99 kΩ | 499.99 kΩ | 499.99 kΩ | tt |
| transimpedance_3m9 | 3822 to 3978 kΩ | 3900.0 kΩ | 3900.0 kΩ | 3900.0 kΩ | 3900.0 kΩ | tt |
| conversion_error_500k | ±0.5 % | +0.082 % | +0.082 % | +0.168 % | +0.168 % | fast |
| conversion_error_3m9 | ±0.5 % | +0.044 % | +0.044 % | +0.112 % | +0.112 % | fast |
| wake | ≤ 25 µs | 20.5 µs | 20.5 µs | 20.5 µs | 20.5 µs | every corner, READY-limited |
| range_settle | ≤ 50 µs | 15.8 µs | 15.7 µs | 15.9 µs | 15.9 µs | slow, 125 °C |
| range_rail_margin | ≥ 0.3 V | 0.367 V | 0.366 V | 0.367 V | 0.367 V | fast, 125 °C |
| offset_trimmed_27c | ±1 mV | 0.471 mV | -0.502 mV | 0.454 mV | 0.449 mV | tt, sample 12 |
| offset_trimmed | ±2 mV | 0.874 mV | -0.817 mV | 0.741 mV | 0.904 mV | fast, 125 °C, sample 13 |
| offset_sigma_untrimmed (reported) | none | 0.580 mV | 0.630 mV | 0.598 mV | 0.790 mV | tt |
| trim_span_up | ≥ 9 mV | 10.87 mV | 10.87 mV | 10.88 mV | 10.88 mV | fast, -40 °C |
| trim_span_down | ≥ 9 mV | 11.59 mV | 11.59 mV | 11.60 mV | 11.60 mV | fast, -40 °C |
| pm_opamp | ≥ 55° | 75.1° | 73.5° | 72.9° | 72.9° (op-amp leaf) | fast, -40 °C |
| pm_tia_500k | ≥ 55° | 68.7° | 68.4° | 68.1° | 68.1° (leaves, macro loads) | fast, 125 °C |
| pm_tia_3m9 | ≥ 55° | 61.9° | 62.3° | 61.4° | 61.5° (leaves, macro loads) | fast, 125 °C |
| linearity_500k | ≤ 0.2 % FS | 0.0001 % FS | 0.0001 % FS | 0.0002 % FS | 0.0002 % FS | fast, 125 °C |
| pd_supply_current | ≤ 200 nA | 29.5 nA | 28.3 nA | 29.2 nA | 29.2 nA | fast, 125 °C |
| pd_output_leakage | ≤ 10 nA | 3.27 nA | 2.90 nA | 2.84 nA | 2.84 nA | fast, 125 °C |
| active_supply_current | ≤ 360 µA | 142.5 µA | 142.4 µA | 145.4 µA | 145.4 µA | tt, 3.9 MΩ range at 0.7 µA |
| startup_powered_down | ≤ 10 nA | 0.89 nA | 0.88 nA | 1.09 nA | 1.09 nA | fast |
| noise_3m9 (stretch) | ≤ 400 µV rms | 295 µV rms | 293 µV rms | 298 µV rms | 298 µV rms | fast, 27 °C |
| psrr_100k (stretch) | ≥ 40 dB | 44.0 dB | 40.8 dB | 40.7 dB | 40.5 dB | fast |
| model_gain_500k | ±1 % | -0.0004 % | -0.0004 % | -0.0006 % | -0.0006 % | slow |
| model_gain_3m9 | ±1 % | -0.0018 % | -0.0018 % | -0.0008 % | -0.0008 % | fast |
| sequencer_bench | 0 failures | | 0 | 0 | 0 | no corner |
| sequencer_reset | 0 unknown outputs | | 0 | 0 | 0 | no corner |
| flow_setup_slack | ≥ 0 ns | | 18.877 ns | 18.877 ns | 18.877 ns | slow and fast Liberty |
| flow_hold_slack | ≥ 0 ns | | 0.125 ns | 0.125 ns | 0.125 ns | slow and fast Liberty |
| flow_route_violations | 0 | | 0 | 0 | 0 | |

The raw offset sigma is 0.60 mV with every leaf extracted and 0.79 mV on the macro, an estimate from 20 samples in each case. IN's power-down clamp added a device to the extraction, which changes each sample's mismatch draw: in the CI run on commit e9084ec the sigma reads 0.85 mV, the trimmed offset lies within 0.39 mV at 27 °C and within 0.85 mV over every corner and temperature. Over the 27 wake runs OUT settles within 16.9 µs of EN, and READY rises at 20.5 µs. The PSRR stretch row was first met on the op-amp's schematic by moving both Miller capacitors to the NMOS folding node. Drawing the leaves took it down again, and three recorded attempts toward 46 dB followed (`doc/failures.rst`): inputs of the op-amp shielded from its enable, the selected range gate halved, and the bank's IN and branch nodes kept away from every net at VDD level. With the op-amp alone drawn the row reached 46.8 dB at its worst corner. With every leaf drawn it read 40.7 dB at fast, 41.4 dB at tt and 42.4 dB at slow. On the macro as it stands it reads 40.1 dB, 41.0 dB and 42.0 dB (`make psrr-curve` on commit 74c152d), so the 46 dB aim is not met, and the row keeps 0.1 dB over the specification's 40 dB. signoff marks every row of the channel configuration as met on configured netlists: every leaf extracted and the kit's buffers from the kit's layout.

Our own configuration adds rows from the design review. At 10 nA and at 0.5 µA, wake-up is also 20.5 µs at every corner. The wake_shared bench wakes the channel from zero input after another channel's output stage has held OUT at VDD through the power-down, with EN 10 ns after a clock edge: READY rises at 21.0 µs, and OUT settles 12.0 µs to 17.2 µs after EN, because IN is held at VSS in power-down (wake_shared_out_high, CI run on commit e9084ec). READY falls 4.1 ns or less after a RANGE change. READY stays low while VDD is missing with EN high, and rises once VDD returns. With VDD ramped from 0 V over 200 µs and EN already high, READY rises at 3.11 V at tt, 3.14 V at fast and only once VDD has reached its 3.0 V at slow, and it never rises with IBIAS at 0 (N3). `signoff/pending` lists every open row and every part of the specification not yet built, with its reason, and CI prints it. `doc/design_review.rst` keeps the review findings and `doc/failures.rst` the design failures met on the way.

### Corner crossings

Each block's shortest bench also ran once at 17 crossings of process, supply, temperature and passives, outside CI (`make crossings`, about 10 minutes on 4 cores). `crossings/results.rst` holds the table from commit b02435d, on the macro's flat extraction. Every row was met at every crossing. The least follower margin was 74.6° (ff, 3.0 V, 125 °C, bcs passives) and the least TIA margin 60.8° (ss, 3.0 V, 125 °C, bcs passives). The wake from zero input with OUT left at VDD (wake_shared) runs at every crossing, and at three more with the high supply (ff at 27 °C, tt and ss at 125 °C) where IN's leakage is largest. OUT settled at least 2.9 µs before READY in every wake run, least in that bench at fs, 3.6 V, 125 °C (18.1 µs after EN, READY at 21.0 µs).

### Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| Trim DAC reference diode at half the unit length in the netlist, which the layout script then draws, so every unit carries half its current | tests/faults/trimdac_short_reference.patch | trim_span_up in signoff/tia.toml |
| Guard-ring contacts that layout/kit.py draws at half their pitch | tests/faults/layout_ring_contact_pitch.patch | drc in signoff/opamp.toml |
| Drain straps of the trim DAC array stopping one row short, so the top row of units is left open | tests/faults/trimdac_top_row_straps.patch | lvs in signoff/leaves.toml |
| One rppd strip of the 500 kΩ branch at a tenth of its length, drawn so by the bank's script, which moves the model's branch resistor | tests/faults/fbank_segment_length.patch | transimpedance_500k in signoff/tia.toml |
| READY taken straight from its register, so it no longer falls when RANGE changes | tests/faults/seq_ready_ungated.patch | sequencer_bench in signoff/tia.toml |
| A channel change that starts the new channel in AMP, so its amp_en rises at the edge where the old one falls | tests/faults/seq4_break_before_make.patch | the break-before-make check of benches/seq4 (31 of 35 tests fail), in tests/test_seq4bench.py, and sequencer4_bench in signoff/tia4.toml |
| A resolver of the shared ADC net that passes the last driven voltage while no channel drives | tests/faults/adc_bus_holds_last_voltage.patch | the NaN check of benches/view4 (4 of 4 tests fail), in tests/test_view4.py |
| The VDD-good divider's four lower strips drawn 48.6 µm long for 40.6 µm, so both taps take a larger share of VDD and the rising threshold falls to about 2.39 V | tests/faults/vddgood_divider_tap.patch | vddgood_rising_min in signoff/leaves.toml |

## Running it

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and holds each figure to the specification. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with d_cosim and its Icarus library (`ivlng`).
- Icarus Verilog.
- The IHP SG13G2 kit under `$PDK_ROOT`.
- KLayout, Magic and Netgen, which signoff runs for DRC, LVS and extraction.
- Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, and jq, for the sequencer's flow.
- Python 3 with the packages in `requirements.txt`, among them gdstk and the klayout module for the layout scripts, cocotb for the sequencer bench and matplotlib for the datasheet's curves.

Set up and run the whole sign-off, then the tests:

```
python3 -m pip install -r requirements.txt && make signoff
make test
```

`make all` compiles the sequencer for d_cosim and writes every leaf's GDS, the macro's GDS and its LEF. `make signoff` runs `signoff run signoff/tia.toml` on top of that, `make signoff CONFIG=signoff/opamp.toml` runs the drawn op-amp's own configuration, `make signoff CONFIG=signoff/leaves.toml` that of the other leaves and `make signoff CONFIG=signoff/macro.toml` that of the macro. `make plots` draws the datasheet's curves and `make trim-yield` writes the trim yield, both from the last signoff run in `build/signoff/tia`. `make signoff CONFIG=signoff/tia4.toml` runs the four-channel macro's configuration, and `make switch-plot` draws `doc/switch.png` from its last run. `make source-capacitance` bisects the capacitance at IN for the largest value that keeps 45° of loop margin in each range and writes `doc/source_capacitance.rst`, and `make psrr-curve` runs the psrr bench at the three corners and writes `doc/psrr.png` and `doc/psrr.rst`. Both run `signoff sim` themselves on at most two cores. While designing, `make sim BENCH=wake CORNER=tt` runs one bench at one corner, and `signoff extract signoff/leaves.toml fbank` (or `signoff/opamp.toml opamp`) checks a leaf's layout against its schematic in seconds. `.ci/run` installs what it uses, runs the tests and then `signoff run` on the five configurations, which took 29 min 34 s on 8 cores in a clean clone with an empty HOME (commit 5f18b6d, 10,245 s user and 153 s system, 173.3 CPU-minutes, under the 200 allowed), 28 min 36 s on commit 5bb1a21 (163.3 CPU-minutes) and 24 min 41 s on commit e9084ec (140.4 CPU-minutes), with the same benches and figures. The wake_shared bench adds about 4 CPU-minutes to the 120.4 CPU-minutes of commit 698eef0. The rest moves with the shared machine's load: between the runs on e9084ec and 5f18b6d the spans of the channel's benches grew by 31 % and those of the four-channel benches by 25 %. The same run took 15 min 30 s on commit ea5d28f (5,333 s user and 101 s system), before the four-channel configuration, and 11 min 18 s on commit 2d77e17 (3,885 s user and 78 s system). Most of it is the channel configuration, then the four-channel one. Its benches simulate the macro as drawn, where each unit or finger is a device of its own, so the trim DAC alone has 149 devices against 35 instances in its schematic.

## Benches

The benches are plain ngspice decks in `benches/`. Supplies, references, trim pins and the host clock come from includes in `benches/lib`, so a deck shows only its stimulus, its load and its measurement. Each feeds the channel from an hv NMOS sense mirror with 10 pF at IN, loads OUT with 20 pF, drives pins through 1 kΩ, and divides gains by the current measured at IN. Benches with logic run `rtl/seq.sv` in Icarus through d_cosim, and each sequencer output reaches its level shifter through an sg13g2_buf_1 simulated as transistors. The others hold the enables static from VDDL through the level shifters.

| Bench | Measures | Runs | CPU each (s) | CPU (min) |
|---|---|---|---|---|
| convert | transimpedance in both ranges with the sequencer running, against a replica of each branch resistor, and each gate's on-resistance | 3 | 90.4 | 4.5 |
| wake | EN rising to OUT within 1 % with READY high, 3.9 MΩ range, at 10 nA, 0.25 µA and 0.5 µA | 27 | 36.4 | 16.4 |
| wake_shared | EN rising to OUT within 1 % with READY high from zero input, after another channel's output stage held OUT at VDD, EN 10 ns after a CLK edge | 9 | 38.2 | 5.7 |
| range | range change both ways at 0.5 µA, settling and least rail distance, and READY's fall after RANGE | 9 | 61.8 | 9.3 |
| trim | production trim per mismatch sample (`okasense/trimbench.py`): reading at 27 °C and code 16, code picked, reading at the run's temperature | 200 | 3.0 | 10.0 |
| trimrange | offset at codes 0, 16 and 31, and the code step | 9 | 5.0 | 0.7 |
| opamp_loop | follower into 20 pF at OUT = 0.3 V, VDD/2 and VDD - 0.3 V, inputs at VREF | 9 | 8.1 | 1.2 |
| tia_loop | loop gain in each range, opened at the op-amp's inverting gate, with csource at IN (10 pF) | 9 | 12.6 | 1.9 |
| linearity | 500 kΩ range, OUT from 0.2 V to VDD - 0.2 V, deviation from a least-squares line, then the same sweep in the 3.9 MΩ range for the datasheet | 9 | 33.8 | 5.1 |
| powerdown | VDD current and OUT leakage with OUT forced to 0 V, VDD/2 and VDD | 3 | 75.7 | 3.8 |
| active | VDD current awake, 500 kΩ at 0.25 µA and 3.9 MΩ at 0.7 µA, the larger reported | 1 | 61.4 | 1.0 |
| startup | supplies ramped in reset, then VDD lost and ramped late with EN high | 3 | 69.4 | 3.5 |
| vdd_ramp | VDD ramped from 0 V over 200 µs with EN high: VDD when READY rises | 3 | 90.9 | 4.5 |
| no_ibias | EN high with VDD up and IBIAS at 0: READY must stay low | 3 | 22.9 | 1.1 |
| noise | stretch row from .noise, and the noise spectrum of each range | 3 | 4.9 | 0.2 |
| psrr | stretch row at 100 kHz, and the rejection from 1 kHz to 10 MHz in each range | 3 | 29.6 | 1.5 |
| model | command bench: block runs for the model's parameters, model against the transistor channel | 3 | 39.8 | 2.0 |
| sequencer | command bench without corners: the cocotb bench and the reset test | 1 | 1.8 | 0.0 |
| flow | command bench without corners: the stock OpenROAD flow to a block without a power ring, and its abstract LEF read back | 1 | 88.5 | 1.5 |
| all | | 308 | | 74.0 |

The runs and times come from the CI run on commit 5f18b6d (`.ci/run` in a clean clone on 8 cores), the last signoff run of the channel. The machine was loaded then: the same benches and netlists gave 56.3 minutes of spans in the CI run on commit e9084ec. Each is the span of its run's folder, where signoff gives each run one core, so the spans stand for CPU time; that run's channel rows were not timed as a whole. `tools/bench_times.py` reads them. The CI run on 698eef0, before the wake_shared bench, gave 49.5 minutes of spans for 299 runs, and the one on ea5d28f, before the bias leaf's IBIAS switch, 58.2 minutes for the same runs. `signoff run signoff/tia.toml --only spec` on commit 5abd62b, timed with `/usr/bin/time` in a clean clone, took 2,961 s user and 61 s system, 50.4 CPU-minutes in all (7 min 12 s), with the convert deck still at reltol 5e-4. The same rows took 107 CPU-minutes on commit 9e6eb69, 51.1 CPU-minutes on commit bcff5cb and 47.4 CPU-minutes on commit 5a925e7, the last two with every leaf extracted and estimated loads between them. The machines are shared, and CPU time moves with their load: the same command on commit 28544c1, whose range deck still stepped at 0.1 µs, took 56.0 CPU-minutes. The channel configuration runs on KLU, except the two decks with .noise, which ngspice runs only on its sparse solver. Operating points start from the nodesets in `benches/lib/nodesets.inc`, which `make nodesets` writes from the extracted channel (`doc/failures.rst`).

The four-channel configuration `signoff/tia4.toml` runs its benches on four copies of the channel macro's flat extraction with `rtl/seq4.sv` in Icarus, at each corner's own temperature. Each deck is as short as its figure allows: the switch deck ends 30 µs after its last switch, the scan deck after four visits of 26 µs, and the power-down deck wakes one channel and averages over 5 µs once it is down. The times are the spans of each run's folder in the same CI run on commit 5f18b6d, against 48.1 minutes in all in the CI run on commit 698eef0. `signoff run signoff/tia4.toml --only spec` on commit 4615430, with the same netlists and benches, measured 2,787 s user and 26 s system under `/usr/bin/time` (46.9 CPU-minutes, 9 min 10 s on 8 cores) against 46.6 minutes of spans. The flow runs on two cores, so its span understates its CPU: on commit ea8445a it took 165.5 s user and 19.3 s system.

| Bench | Measures | Runs | CPU each (s) | CPU (min) |
|---|---|---|---|---|
| switch | command bench (`okasense/tia4bench.py`): CH from channel 1 at 10 nA to channel 0 at 0.5 µA and back, break before make, an idle IN stepped to 5 µA, the tail against a lone channel, VDD current, and the model's switch at the same corner | 3 | 584.1 | 29.2 |
| scan | scan of the four channels by an ADC model in XSPICE, 5 µs conversions and a 20 ns DONE | 3 | 539.9 | 27.0 |
| powerdown | VDD current and READY with EN low and IBIAS applied, 125 °C | 1 | 158.8 | 2.6 |
| seq4_flow | command bench without corners: the flow of `seq4`, its timing, route violations and abstract LEF | 1 | 178.3 | 3.0 |
| sequencer4 | command bench without corners: the cocotb bench of `seq4` and its reset test | 1 | 3.3 | 0.1 |
| all | | 9 | | 61.9 |

The leaves' configuration runs its benches on the leaves alone. Their run times come from the span of each run's folder in the CI run on commit 5f18b6d, where each run had one core. That run was not timed for each configuration, so these are spans, not measured CPU. In the same run the macro's configuration spent 1.6 minutes on its wake bench (3 runs of 32.9 s on the macro's flat extraction) and the op-amp's 1.9 minutes on opamp_loop (9 runs of 12.4 s):

| Bench | Runs | Span each (s) | Spans (min) |
|---|---|---|---|
| vddgood_threshold | 180 | 3.5 | 10.4 |
| trimdac_dnl | 20 | 14.2 | 4.7 |
| vddgood_valid | 20 | 3.1 | 1.0 |
| vddgood_supply | 9 | 3.3 | 0.5 |
| bias_ratio | 3 | 5.1 | 0.3 |
| lshift | 2 | 8.3 | 0.3 |
| downshift | 2 | 4.5 | 0.2 |
| bank_leakage | 1 | 1.7 | 0.0 |

Figures that a deck cannot measure cleanly (settling, rail distance, phase margin, linearity) come from `python3 -m okasense.post`, which the configuration runs after each deck.
