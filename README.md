# okasense_tia

okasense_tia is a current-sense transimpedance channel for the housekeeping ADC of a multi-rail PMIC, built as a hard macro on IHP SG13G2. A regulator's sense mirror sinks current from IN. The op-amp holds IN at VREF (0.2 V) and supplies that current through the selected feedback resistor, so OUT = VREF + I·R with R = 500 kΩ or 3.9 MΩ. The analog part uses sg13_hv devices on VDD (3.0 to 3.6 V, -40 to 125 °C), and a sequencer on VDDL (1.2 V, 1 MHz clock) wakes it, changes range and raises READY.

The op-amp is a PMOS-input folded cascode with a floating class-AB output stage. Its two output devices are also the tri-state switch. In power-down the output PMOS gate is pulled to VDD and the output NMOS gate to VSS, and the feedback gates open. Nothing is in series with OUT, so several channels can share one ADC input.

## Block diagram

```
 IBIAS 10 uA --> bias --+--> opamp (tail, folding sinks, cascodes, class-AB stacks)
                        +--> trimdac --> opamp folding nodes
 TRIM[4:0] -------------> trimdac
                 +-- fbank: R 500k || Cf_lo -- gate_lo --+
        OUT <----+                                      +---- IN <-- sense mirror (10 pF)
                 +-- fbank: R 3.9M || Cf_hi -- gate_hi --+
                      (idle branch clamped to VSS while the amplifier is on)
 VREF 0.2 V --> opamp(+)   IN --> opamp(-)   opamp out --> OUT
 CLK RST_N EN RANGE --> seq (1.2 V) --> buffers --> lshift x4 --> bias_en amp_en sel_lo sel_hi
 amp_en --> downshift --> seq (amp_ok)        seq --> READY
```

| Cell | File | Function |
|---|---|---|
| `bias` | spice/bias.spice | Cascode mirrors from IBIAS, currents for the op-amp and trim DAC, parked in power-down |
| `opamp` | spice/opamp.spice | PMOS-input folded cascode, floating class-AB control, output pair as tri-state switch, cascode Miller compensation |
| `trimdac` | spice/trimdac.spice | 5-bit current steering into the folding nodes, every unit always steered to one side |
| `fbank` | spice/fbank.spice | rhigh in series with rppd (40 % rhigh), MIM feedback capacitors, gates on the IN side, idle-branch clamps |
| `lshift` | spice/lshift.spice | 1.2 V to VDD shifter, output low while VDDL is missing |
| `downshift` | spice/downshift.spice | VDD to 1.2 V shifter that returns amp_en as amp_ok |
| `tia` | spice/tia.spice | The channel, with estimated wire loads, included by the benches |
| `seq` | rtl/seq.sv | Wake and range sequencer, READY counter |

Devices were sized from the gm/ID tables in `gmid/`, which `tools/gmid.py` generates from ngspice sweeps of sg13_hv_nmos and sg13_hv_pmos.

## Ports

| Pin | Domain | Direction | Function |
|---|---|---|---|
| VDD | 3.3 V | supply | analog supply, 3.0 to 3.6 V |
| VDDL | 1.2 V | supply | sequencer and shifter inputs, 1.08 to 1.32 V |
| VSS | | ground | common ground |
| IN | VDD | analog in | sense current, held at VREF |
| OUT | VDD | analog out | VREF + I·R, high impedance in power-down |
| VREF | VDD | analog in | 0.2 V reference, op-amp gate only |
| IBIAS | VDD | analog in | 10 µA reference, sunk into an NMOS diode |
| TRIM[4:0] | VDD | static in | offset trim code, 16 is the middle code, a higher code raises OUT |
| CLK | VDDL | in | 1 MHz |
| RST_N | VDDL | in | asynchronous reset, active low |
| EN | VDDL | in | channel enable, low is power-down |
| RANGE | VDDL | in | 0 selects 500 kΩ, 1 selects 3.9 MΩ |
| READY | VDDL | out | high when the output has settled, low at once when RANGE changes |

Current flowing out of IN is positive.

## Results

Every figure below comes from `signoff run signoff/tia.toml` on commit 3835db5 (2026-12-22). They are schematic simulations with estimated wire loads, taken at the tt, slow (ss, 3.0 V, -40 °C, resistors and capacitors wcs) and fast (ff, 3.6 V, 125 °C, bcs) corners. Rows with temperatures run at -40, 27 and 125 °C at every corner. Offset rows use 20 fixed-seed mismatch samples. The verdict was SIGNOFF OPEN: every row that has a bench is met except the PSRR stretch row, and the rows of parts not built yet are open.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| transimpedance_500k | 490 to 510 kΩ | 499.99 kΩ | tt |
| transimpedance_3m9 | 3822 to 3978 kΩ | 3900.0 kΩ | tt |
| conversion_error_500k | ±0.5 % | +0.081 % | fast |
| conversion_error_3m9 | ±0.5 % | +0.044 % | fast |
| wake | ≤ 25 µs | 23.5 µs | every corner, READY-limited |
| range_settle | ≤ 50 µs | 15.8 µs | slow, 125 °C |
| range_rail_margin | ≥ 0.3 V | 0.368 V | fast, 125 °C |
| offset_trimmed_27c | ±1 mV | 0.497 mV | tt, sample 11 |
| offset_trimmed | ±2 mV | 0.669 mV | fast, 125 °C, sample 17 |
| offset_sigma_untrimmed (reported) | none | 0.600 mV | tt |
| trim_span_up | ≥ 9 mV | 10.87 mV | fast, -40 °C |
| trim_span_down | ≥ 9 mV | 11.59 mV | fast, -40 °C |
| pm_opamp | ≥ 55° | 71.9° | fast, -40 °C |
| pm_tia_500k | ≥ 55° | 68.9° | fast, 125 °C |
| pm_tia_3m9 | ≥ 55° | 62.0° | fast, 125 °C |
| linearity_500k | ≤ 0.2 % FS | 0.0002 % FS | fast, 125 °C |
| pd_supply_current | ≤ 200 nA | 28.7 nA | fast, 125 °C |
| pd_output_leakage | ≤ 10 nA | 3.27 nA | fast, 125 °C |
| active_supply_current | ≤ 360 µA | 142.5 µA | tt, 3.9 MΩ range at 0.7 µA (127.5 µA in 500 kΩ at 0.25 µA) |
| startup_powered_down | ≤ 10 nA | 0.89 nA | fast |
| noise_3m9 (stretch) | ≤ 400 µV rms | 289 µV rms | fast, 27 °C |
| psrr_100k (stretch) | ≥ 40 dB | 12.0 dB, unmet | fast |
| model_gain_500k, model_gain_3m9 | ±1 % | not built | |
| sequencer_bench, sequencer_reset | 0 | not built | |
| flow_setup_slack, flow_hold_slack, flow_route_violations | ≥ 0 ns, 0 | not built | |

Our own configuration adds rows from the design review. At 10 nA and at 0.5 µA, wake-up is also 23.5 µs at every corner. READY falls 4.0 ns or less after a RANGE change. READY stays low while VDD is missing with EN high, and rises once VDD returns. `signoff/pending` lists every open row and every part of the specification not yet built, with its reason, and CI prints it. `doc/design_review.rst` keeps the review findings and `doc/failures.rst` the design failures met on the way.

## Running it

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and holds each figure to the specification. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with d_cosim and its Icarus library (`ivlng`).
- Icarus Verilog.
- The IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with the packages in `requirements.txt`.

Set up and run the whole sign-off, then the tests:

```
python3 -m pip install -r requirements.txt && make signoff
make test
```

`make signoff` compiles the sequencer for d_cosim and runs `signoff run signoff/tia.toml`, which takes about 7 minutes on 8 cores. While designing, `make sim BENCH=wake CORNER=tt` runs one bench at one corner. `.ci/run` installs what it uses and runs the tests and the whole sign-off.

## Benches

The benches are plain ngspice decks in `benches/`. Each feeds the channel from an hv NMOS sense mirror with 10 pF at IN, loads OUT with 20 pF, drives pins through 1 kΩ, and divides gains by the current measured at IN. Benches with logic run `rtl/seq.sv` in Icarus through d_cosim, and each sequencer output reaches its level shifter through an sg13g2_buf_1 simulated as transistors. The others hold the enables static from VDDL through the level shifters.

| Bench | Measures |
|---|---|
| convert | transimpedance in both ranges with the sequencer running, against a replica of each branch resistor, and each gate's on-resistance |
| wake | EN rising to OUT within 1 % with READY high, 3.9 MΩ range, at 10 nA, 0.25 µA and 0.5 µA |
| range | range change both ways at 0.5 µA, settling and least rail distance, and READY's fall after RANGE |
| trim | production trim per mismatch sample (`okasense/trimbench.py`): reading at 27 °C and code 16, code picked, reading at the run's temperature |
| trimrange | offset at codes 0, 16 and 31, and the code step |
| opamp_loop | follower into 20 pF at OUT = 0.3 V, VDD/2 and VDD - 0.3 V, inputs at VREF |
| tia_loop | loop gain in each range, opened at the op-amp's inverting gate |
| linearity | 500 kΩ range, OUT from 0.2 V to VDD - 0.2 V, deviation from a least-squares line |
| powerdown | VDD current and OUT leakage with OUT forced to 0 V, VDD/2 and VDD |
| active | VDD current awake, 500 kΩ at 0.25 µA and 3.9 MΩ at 0.7 µA, the larger reported |
| startup | supplies ramped in reset, then VDD lost and ramped late with EN high |
| noise, psrr | stretch rows from .noise and .ac |

Figures that a deck cannot measure cleanly (settling, rail distance, phase margin, linearity) come from `python3 -m okasense.post`, which the configuration runs after each deck.
