okasense_tia current-sense channel
==================================

okasense_tia converts a regulator's mirrored sense current into a voltage for the housekeeping ADC of a PMIC. It is a hard macro on IHP SG13G2. An op-amp holds IN at VREF (0.2 V) and returns the current through one of two feedback resistors, so OUT = VREF + I·R with R = 500 kΩ or 3.9 MΩ. The op-amp is a PMOS-input folded cascode whose class-AB output pair is also the tri-state switch, so nothing sits in series with OUT and the output floats in power-down. Several channels can then share one ADC input. A sequencer on the 1.2 V supply wakes the bias and then the amplifier, changes range make-before-break, and raises READY once OUT has settled.

The analog part runs on sg13_hv devices from VDD (3.0 V to 3.6 V), the sequencer on sg13g2_stdcell from VDDL (1.08 V to 1.32 V), over -40 °C to 125 °C.

Block diagram
-------------

::

    IBIAS 10 uA --> bias --+--> opamp (tail, folding sinks, cascodes, class-AB control)
                           +--> trimdac --> opamp folding nodes
    TRIM[4:0] -------------> trimdac
                    +-- R 500k || Cf_lo -- gate_lo --+
           OUT <----+                                +---- IN <-- sense current
                    +-- R 3.9M || Cf_hi -- gate_hi --+
    VREF 0.2 V --> opamp(+)      IN --> opamp(-)      opamp output pair --> OUT
    CLK RST_N EN RANGE --> sequencer (VDDL) --> level shifters --> bias_en amp_en sel_lo sel_hi
    VDD, VREF --> VDD-good detector: amp_en AND VDD good --> down-shifter --> sequencer (amp_ok)
    sequencer --> READY

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 50

   * - Pin
     - Domain
     - Direction
     - Function
   * - VDD
     - 3.3 V
     - supply
     - analog supply
   * - VDDL
     - 1.2 V
     - supply
     - sequencer and level-shifter inputs
   * - VSS
     -
     - ground
     - common ground
   * - IN
     - VDD
     - analog in
     - sense current, held at VREF while the channel is awake and at VSS in power-down; current out of IN is positive
   * - OUT
     - VDD
     - analog out
     - VREF + I·R, high impedance in power-down
   * - VREF
     - VDD
     - analog in
     - 0.2 V reference, gates of the op-amp and of the VDD-good comparator only
   * - IBIAS
     - VDD
     - analog in
     - 10 µA reference current, sunk into an NMOS diode through a switch that is open in power-down, so that channels can share one reference; in power-down the pin is left open and the reference sits at its compliance
   * - TRIM[4:0]
     - VDD
     - static in
     - offset trim code, 16 is the middle code, a higher code raises OUT
   * - CLK
     - VDDL
     - in
     - 1 MHz clock
   * - RST_N
     - VDDL
     - in
     - asynchronous reset, active low
   * - EN
     - VDDL
     - in
     - channel enable, low is power-down
   * - RANGE
     - VDDL
     - in
     - 0 selects 500 kΩ, 1 selects 3.9 MΩ
   * - READY
     - VDDL
     - out
     - high when OUT has settled, low at once when RANGE changes

Operating conditions
--------------------

=======================  ======  ======  ======  ======
Parameter                Min     Typ     Max     Unit
=======================  ======  ======  ======  ======
VDD                      3.0     3.3     3.6     V
VDDL                     1.08    1.2     1.32    V
Temperature              -40     27      125     °C
CLK                              1               MHz
IBIAS                            10              µA
VREF                             0.2             V
OUT load                         20              pF
Capacitance at IN                10              pF
=======================  ======  ======  ======  ======

The VDD-good detector holds READY low while VDD is under its threshold, so EN may rise before VDD (see VDD-good detector).

Characteristics
---------------

The transistor figures come from ``signoff run signoff/tia.toml --only spec`` on commit bcff5cb, with every analog leaf extracted from its layout, the VDD-good detector in the channel and the kit's buffers from the kit's layout. Rows whose source names commit 8909def come from that earlier run, before the bank was folded, the trim DAC's dummies lengthened and the detector added, and were not read again. The supply rejection row comes from ``make psrr-curve`` on commit 74c152d, on the macro's flat extraction, and the rows whose source names commit e9084ec from the CI run on that commit. Estimated wire loads remain on the nets between the leaves. The corners are tt (3.3 V), slow (ss, 3.0 V, resistors and capacitors wcs) and fast (ff, 3.6 V, bcs). Rows with a temperature sweep ran at -40 °C, 27 °C and 125 °C at each corner, and the others at the corner's own temperature (tt 27 °C, slow -40 °C, fast 125 °C). Typical is tt at 27 °C, and minimum and maximum are taken over every corner and temperature that the row ran. Offset rows use 20 fixed-seed mismatch samples. A figure marked "model" comes from okasense/model.py with parameters from block runs at the same corner, in the model bench of the same run. Conditions are VDD at the corner, 20 pF at OUT and 10 pF at IN unless stated.

.. list-table::
   :header-rows: 1
   :widths: 30 26 9 9 9 7 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Transimpedance, 500 kΩ range
     - 1 µA and 4 µA
     - 395.6
     - 499.99
     - 616.6
     - kΩ
     - extracted
   * - Transimpedance, 3.9 MΩ range
     - 0.1 µA and 0.5 µA
     - 3083
     - 3900.0
     - 4812
     - kΩ
     - extracted
   * - Gain error against the corner's own branch resistor, 500 kΩ
     -
     - +0.078
     - +0.111
     - +0.168
     - %
     - extracted
   * - Gain error against the corner's own branch resistor, 3.9 MΩ
     -
     - +0.056
     - +0.080
     - +0.112
     - %
     - extracted
   * - Nonlinearity, 500 kΩ
     - OUT 0.2 V to VDD - 0.2 V
     -
     - 0.0001
     - 0.0002
     - % FS
     - extracted
   * - Nonlinearity, 3.9 MΩ
     - OUT 0.2 V to VDD - 0.2 V
     -
     - 0.0001
     - 0.0007
     - % FS
     - extracted, 8909def
   * - IN shift from VREF
     - up to 4 µA and 0.5 µA
     - 0.37
     - 0.45
     - 0.58
     - mV
     - extracted, 8909def
   * - Wake-up, EN to READY with OUT within 1 %
     - 3.9 MΩ, 10 nA to 0.5 µA
     - 20.5
     - 20.5
     - 20.5
     - µs
     - extracted
   * - OUT within 1 % after EN
     - 3.9 MΩ, 10 nA to 0.5 µA
     - 9.0
     - 14.8
     - 16.9
     - µs
     - extracted
   * - Wake-up from zero input, OUT left at VDD by another channel
     - 3.9 MΩ, EN 10 ns after a CLK edge
     - 21.0
     - 21.0
     - 21.0
     - µs
     - extracted, e9084ec
   * - OUT within 1 % after EN, same case
     - 3.9 MΩ, EN 10 ns after a CLK edge
     - 12.0
     - 13.1
     - 17.2
     - µs
     - extracted, e9084ec
   * - Range change, OUT within 1 %
     - 0.5 µA, either direction
     - 11.7
     - 14.0
     - 15.9
     - µs
     - extracted
   * - OUT distance from a rail during a range change
     - 0.5 µA
     - 0.367
     - 0.411
     -
     - V
     - extracted
   * - READY fall after RANGE
     -
     - 3.6
     - 3.6
     - 4.0
     - ns
     - extracted
   * - Phase margin, 500 kΩ loop
     - 10 pF at IN
     - 68.1
     - 76.7
     - 81.9
     - °
     - extracted
   * - Phase margin, 3.9 MΩ loop
     - 10 pF at IN
     - 61.4
     - 74.7
     - 83.5
     - °
     - extracted
   * - Op-amp follower phase margin
     - 20 pF, OUT 0.3 V to VDD - 0.3 V
     - 72.8
     - 76.4
     - 79.8
     - °
     - extracted
   * - Op-amp unity-gain frequency
     - follower, OUT at VDD/2
     - 3.5
     - 5.0
     - 6.6
     - MHz
     - extracted, 8909def
   * - Op-amp open-loop gain
     - OUT 0.3 V to VDD - 0.3 V
     - 95.3
     - 108.3
     - 111.7
     - dB
     - extracted, 8909def
   * - Offset before trim, sigma
     - code 16, 20 samples
     -
     - 0.61
     -
     - mV
     - extracted
   * - Offset after production trim
     - 27 °C, tt, 20 samples
     - -0.40
     -
     - +0.39
     - mV
     - extracted
   * - Offset after production trim
     - every corner and temperature, 20 samples
     - -0.56
     -
     - +0.67
     - mV
     - extracted
   * - Trim step
     - per code, input-referred
     - 0.725
     - 0.906
     - 1.200
     - mV
     - extracted, 8909def
   * - Trim range from code 16
     - up / down
     - 10.9 / 11.6
     - 13.6 / 14.5
     -
     - mV
     - extracted
   * - Output noise, 3.9 MΩ
     - 1 Hz to 1 MHz, zero input, 27 °C
     - 249
     - 270
     - 298
     - µV rms
     - extracted
   * - Output noise, 500 kΩ
     - 1 Hz to 1 MHz, zero input
     - 95
     - 124
     - 169
     - µV rms
     - model
   * - VDD rejection at 100 kHz
     - 3.9 MΩ / 500 kΩ
     - 40.1 / 50.9
     - 41.0 / 51.4
     -
     - dB
     - extracted, 74c152d
   * - VDD current, awake
     - 3.3 V, 27 °C, 3.9 MΩ at 0.7 µA
     -
     - 145.4
     -
     - µA
     - extracted
   * - VDD current, power-down
     - 125 °C
     -
     - 9.8
     - 29.2
     - nA
     - extracted
   * - OUT leakage, power-down
     - 125 °C, OUT from 0 V to VDD
     -
     - 1.1
     - 2.8
     - nA
     - extracted
   * - OUT leakage during a supply ramp in reset
     -
     -
     - 0.21
     - 1.09
     - nA
     - extracted

The wake-up time is set by READY at every corner. In power-down IN is held at VSS, so a channel wakes from zero input as it does from a sense current, also after another channel has held OUT at VDD. OUT settles at least 3.6 µs before READY at the three corners (CI run on commit e9084ec), and at least 2.9 µs before it over the 17 corner crossings of ``make crossings`` on commit b02435d (``crossings/results.rst``). The 500 kΩ noise and the 3.9 MΩ nonlinearity have no row. The nonlinearity comes from the second sweep of the linearity bench in the same run, and the noise from the model.

Sequencer timing
----------------

The counts are clocks of CLK. EN and RANGE pass a two-flop synchroniser, and amp_ok, which is amp_en returned from the VDD side through the VDD-good detector, passes another.

==========================================  ======================  ======
Step                                        Leaves when             Clocks
==========================================  ======================  ======
OFF                                         EN seen high            2 to 3
BIAS, bias on                               count                   2
AMP, both gates closed                      count                   3
AMP, selected gate, READY low               amp_ok high for count   14
MAKE, both gates, READY low                 count                   4
BREAK, new gate, READY low                  amp_ok high for count   14
==========================================  ======================  ======

READY rises on the 21st rising edge, counting the first edge that samples EN high, 20.5 µs after EN in the benches, and 20.5 µs after a RANGE change. The settle count of 14 keeps READY at least 2.9 µs after the slowest output settling seen, 18.1 µs after EN at the fs, 3.6 V, 125 °C crossing from zero input with OUT left at VDD, where EN comes 10 ns after a clock edge and READY at 21.0 µs (``make crossings`` on commit b02435d, on the macro's extraction). EN low returns every output to low at the next clock edge, and RST_N does so at once.

The sequencer goes through the kit's stock OpenROAD flow by ``flow/run.sh`` (sg13g2_stdcell, slow and fast Liberty, 1 MHz, 5 % derate). The block has no power ring: its rails join TopMetal1 straps, which are its supply pins. On commit ea8445a it is 64.32 µm by 64.26 µm (4,133.2 µm²). Setup slack is 18.888 ns against the 20 ns bound on the asynchronous inputs, hold slack is 0.133 ns, and detailed routing ends with no violation.

VDD-good detector
-----------------

A divider of VDD (1:14.1) is compared with VREF by a PMOS-input comparator with hysteresis. The detector runs while the bias is enabled, and its output is ANDed with the amplifier enable on the VDD side before the down-shifter, so amp_ok stays low, the sequencer does not count and READY stays low while VDD is under the threshold. The output is pulled up only by a current mirrored from IBIAS, so it stays low while VDD is too low for the bias to work and while IBIAS is missing. If VDD falls below the falling threshold while the channel is awake, amp_ok falls and READY follows on the third clock edge, as for any loss of amp_ok.

The detector compares with VREF itself, so with VREF missing it cannot tell whether VDD is good. With VREF at 0 V the output of the nominal detector stayed above half of VDD from 0.18 V upwards on a DC sweep of VDD at tt, 27 °C, so it passes amp_on at any VDD.

The figures come from the leaves' configuration (``signoff run signoff/leaves.toml`` on commit 6e0642c), with the detector extracted from its layout. Threshold rows ran at tt, slow and fast, at -40 °C, 27 °C and 125 °C, each over 20 fixed-seed mismatch samples. Typical is the nominal detector at tt, 27 °C, from ``signoff sim`` of the same benches without mismatch on the same commit. The decision time is measured with each sample's VDD 50 mV over its own rising threshold.

===============================================  ======  ======  ======  ======
Parameter                                        Min     Typ     Max     Unit
===============================================  ======  ======  ======  ======
Rising threshold                                 2.775   2.821   2.893   V
Falling threshold                                2.717   2.761   2.821   V
Hysteresis                                       52      60      74      mV
Enable to valid output at slow, VDD 50 mV over                   1.47    µs
VDD current, enabled                             2.20    2.97    4.58    µA
VDD current, power-down                                  0.04    1.25    nA
===============================================  ======  ======  ======  ======

Curves
------

Every curve is drawn by ``make plots`` (``doc/plots.py``) from the waveform files of the signoff run on commit bcff5cb, with every leaf extracted.

.. image:: transfer.png

.. image:: linearity.png

The wake-up below is the run with the latest output settling among the 27 wake runs that tie on READY.

.. image:: wake.png

.. image:: range.png

.. image:: loop.png

.. image:: offset.png

.. image:: noise.png

Source capacitance
------------------

The capacitance at IN and the feedback resistor put a pole into the feedback factor below the zero that Cf sets, so the loop margin falls as the sense mirror and its wiring load IN. ``make source-capacitance`` (tools/source_capacitance.py) finds, for each range, the corner and temperature with the least margin at 10 pF, bisects the capacitance there for the largest value that keeps 45°, and runs that value again at every corner and temperature. The table comes from its run on commit 2fdd678, where the loop bench carries the macro's wiring capacitance (``doc/source_capacitance.rst``).

======  ============  ======================  ==================================
Range   Worst corner  Largest capacitance     Least margin, every corner
======  ============  ======================  ==================================
500 kΩ  fast, 125 °C  36.7 pF                 45.0° (fast, 125 °C)
3.9 MΩ  fast, 125 °C  21.6 pF                 45.0° (fast, 125 °C)
======  ============  ======================  ==================================

The 3.9 MΩ range sets the limit, so IN should see no more than about 20 pF. The margin rows hold 55° at the 10 pF of the operating conditions.

Supply rejection
----------------

.. image:: psrr.png

The psrr bench drives VDD with a unit AC source and reads OUT, with the channel awake at 0.25 µA. ``make psrr-curve`` runs it at tt, slow and fast, each at its own temperature, from 1 kHz to 10 MHz in both ranges, draws the curve with ``doc/plots.py`` and writes the table to ``doc/psrr.rst``. The figures come from its run on commit 74c152d, on the macro's flat extraction. The 100 kHz column is the psrr_100k row, and 4 MHz is read between sweep points on a straight line in log frequency.

======  ============  ======  ======  =======  ======  ======  ======
Range   Corner        1 kHz   10 kHz  100 kHz  1 MHz   4 MHz   10 MHz
======  ============  ======  ======  =======  ======  ======  ======
500 kΩ  tt, 27 °C     89.0    71.7    51.4     29.4    18.5    12.1
500 kΩ  slow, -40 °C  88.2    70.2    50.9     31.1    19.1    12.6
500 kΩ  fast, 125 °C  91.8    73.5    52.4     27.3    17.4    11.4
3.9 MΩ  tt, 27 °C     75.1    61.1    41.0     29.1    18.7    12.4
3.9 MΩ  slow, -40 °C  74.7    59.4    42.0     30.2    19.2    12.8
3.9 MΩ  fast, 125 °C  75.3    63.2    40.1     27.7    17.6    11.6
======  ============  ======  ======  =======  ======  ======  ======

All figures are in dB. A PMIC's regulators switch at 1 MHz to 4 MHz. There the rejection is 27.3 dB to 31.1 dB at 1 MHz and 17.4 dB to 19.2 dB at 4 MHz, least in the 500 kΩ range at fast, 125 °C. Ripple on VDD at 4 MHz therefore reaches OUT at about a seventh of its amplitude, so 10 mV of ripple gives about 1.35 mV at OUT. Where the ADC cannot average that out, VDD needs filtering at the switching frequency.

Model against transistors
-------------------------

The model (okasense/model.py) takes the branch resistors and gate resistances, the feedback capacitors, the op-amp's open-loop gain, unity-gain frequency, trim step and input noise from block runs at each corner, then predicts the channel. The model bench compares its transimpedance with short DC runs of the transistor channel in each range, which the model_gain rows hold within 1 %. The other figures are our own and have no row. The table gives model and transistors side by side, both from the signoff run on commit 8909def, at each corner's own temperature.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt, 27 °C model
     - tt, 27 °C transistors
     - slow, -40 °C model
     - slow, -40 °C transistors
     - fast, 125 °C model
     - fast, 125 °C transistors
   * - Transimpedance error against transistors, 500 kΩ / 3.9 MΩ (%)
     - -0.0004 / -0.0002
     -
     - -0.0006 / -0.0001
     -
     - 0.0000 / -0.0008
     -
   * - OUT within 1 % after EN, 10 nA (µs)
     - 11.9
     - 12.2
     - 14.7
     - 11.7
     - 10.4
     - 16.1
   * - OUT within 1 % after EN, 0.25 µA (µs)
     - 13.4
     - 15.0
     - 18.1
     - 15.0
     - 14.5
     - 16.2
   * - OUT within 1 % after EN, 0.5 µA (µs)
     - 13.5
     - 15.2
     - 18.2
     - 15.1
     - 14.6
     - 16.6
   * - Wake-up, READY (µs)
     - 20.5
     - 20.5
     - 20.5
     - 20.5
     - 20.5
     - 20.5
   * - Range change, OUT within 1 %, worse direction (µs)
     - 12.5
     - 14.1
     - 17.2
     - 14.1
     - 13.6
     - 15.6
   * - Output noise, 3.9 MΩ, 1 Hz to 1 MHz (µV rms)
     - 239
     - 271
     - 188
     - 248 at 27 °C
     - 318
     - 299 at 27 °C

- Transimpedance agrees within 0.001 % in both ranges at every corner.
- Settling is modelled as a linear loop from amp_en, with OUT starting at VREF. The loop is second order, from a one-pole op-amp around Rf with Cf and the 10 pF at IN. The transistor channel also kicks OUT at enable and injects the gates' charge, which the model leaves out, so the model reads up to 3.1 µs away from the transistors at 0.25 µA and 0.5 µA, and up to 5.7 µs at 10 nA (fast, 125 °C). At 10 nA the kick dominates the transistor figure.
- Noise is the thermal noise of the branch through the transimpedance and the op-amp's input noise through the noise gain. The transistor figure is about 12 % higher at tt, where both run at 27 °C, and the model leaves out the sense mirror and the gate capacitance at IN.

Offset trim
-----------

The production trim reads OUT once at zero input, in the 500 kΩ range, at code 16 and 27 °C. It picks the code as 16 minus the reading over the nominal step of 0.906 mV, rounded to the nearest code, and clamps it to 0 to 31. ``make trim-yield`` runs the model of this procedure over 1000 fixed-seed samples and records the yield in ``doc/trim_yield.rst``, beside the trim bench's own 20 samples. On the run of commit 8909def, every model sample is within 1 mV at 27 °C and within 2 mV at every corner and temperature. The worst model sample reaches 1.33 mV at fast, 125 °C.

Layout
------

.. image:: tia_layout.png

The channel is one hard macro of 246.6 µm by 252.8 µm (62,332 µm², ``signoff run signoff/macro.toml`` on commit a1a2078), drawn by ``layout/tia.py`` from the leaves below. Its LEF abstract comes from ``make macro``, and the sequencer is a block of its own on VDDL (4,133 µm², flow bench on commit a81430e). The macro's pins sit on its edges as follows.

========================================  =====  ==================
Pin                                       Edge   Layer
========================================  =====  ==================
bias_en, amp_en, sel_lo, sel_hi, amp_ok   west   Metal3
vddl                                      west   Metal3
in, vref                                  north  Metal4
out                                       south  TopMetal1, 2 µm
ibias                                     south  Metal4
vdd, vss                                  south  Metal4, 2 µm
trim0 to trim4                            east   Metal3
========================================  =====  ==================

The west edge faces the sequencer block. IN and VREF leave north between VSS lines, IN crosses only VSS lines, and VREF meets nets at VDD level only at right-angled crossings. OUT leaves south. Every metal from Metal1 to TopMetal2 is blocked over the macro in its LEF, so nothing may be routed across it.

.. image:: opamp_layout.png

Every analog leaf is drawn by its own script from the kit's PCells.

========================  ===============  =========
Leaf                      Size (µm)        Area (µm²)
========================  ===============  =========
opamp                     121.4 × 154.3    18,734
fbank                     87.2 × 154.6     13,483
bias                      55.7 × 59.6      3,318
trimdac                   83.8 × 47.0      3,940
vddgood                   42.0 × 56.0      2,355
lshift (four)             14.5 × 35.4      513 each
downshift                 7.3 × 35.4       257
========================  ===============  =========

The op-amp's inputs leave on its west edge, OUT on its east edge, and the supplies, enable, bias currents and trim nodes on its south edge. The extraction gives inn 50.5 fF and inp 50.0 fF to the tail (``signoff extract`` on commit 8909def). ``signoff run`` on commit 8909def found no DRC error and an LVS match in every leaf, and gave a follower phase margin of 72.9° at its worst (fast, -40 °C) with the op-amp, bias and trim DAC extracted.

Four-channel macro
------------------

The four-channel macro, tia4 (``spice/tia4.spice``), puts four channels on one OUT under one sequencer, so that four sense currents share one ADC input. The channels share OUT, VREF, IBIAS, VDD, VDDL, VSS, CLK and RST_N, and each has its own IN, TRIM[4:0] and RANGE bit. One channel's output stage is on at a time and the others float, so nothing sits in series with OUT. tia4 has no layout of its own yet: its figures come from four copies of the channel macro's flat extraction with the four-channel sequencer's RTL.

::

    CLK RST_N EN CH[1:0] SCAN DONE RANGE[3:0] --> sequencer (VDDL) --> READY, READY_CH[1:0]
      sequencer --> bias_en, amp_en, sel_lo, sel_hi of each channel; amp_ok of each channel --> sequencer
    IN0, TRIM0[4:0] --> channel 0 --+
    IN1, TRIM1[4:0] --> channel 1 --+--> OUT --> ADC input (one output stage on at a time)
    IN2, TRIM2[4:0] --> channel 2 --+
    IN3, TRIM3[4:0] --> channel 3 --+
    VREF, IBIAS, VDD, VDDL, VSS --> every channel
    no channel biased --> dump: IBIAS sunk to VSS

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 50

   * - Pin
     - Domain
     - Direction
     - Function
   * - VDD, VDDL, VSS
     -
     - supply
     - as for one channel
   * - OUT
     - VDD
     - analog out
     - the selected channel's VREF + I·R, high impedance with EN low
   * - VREF
     - VDD
     - analog in
     - 0.2 V reference, shared
   * - IBIAS
     - VDD
     - analog in
     - 10 µA reference, shared: taken by the biased channel, and sunk by the dump while no channel is biased
   * - IN0 to IN3
     - VDD
     - analog in
     - sense current of each channel
   * - TRIM0[4:0] to TRIM3[4:0]
     - VDD
     - static in
     - offset trim code of each channel
   * - CLK, RST_N
     - VDDL
     - in
     - 1 MHz clock, asynchronous reset
   * - EN
     - VDDL
     - in
     - enable of the macro, low powers every channel down
   * - CH[1:0]
     - VDDL
     - in
     - selected channel in select mode
   * - RANGE[3:0]
     - VDDL
     - in
     - range of each channel, 0 selects 500 kΩ, 1 selects 3.9 MΩ
   * - SCAN
     - VDDL
     - in
     - high for scan mode
   * - DONE
     - VDDL
     - in
     - end of conversion from the ADC, a pulse of any width
   * - READY
     - VDDL
     - out
     - high when the selected channel's OUT has settled
   * - READY_CH[1:0]
     - VDDL
     - out
     - channel that READY belongs to

Each channel takes IBIAS through its own switch, closed by its bias enable, so an idle channel loads neither the pin nor the selected channel's bias. While no channel is biased a dump on the pin side sinks the reference (IBIAS at 20.3 mV at fast, 125 °C).

**Select mode** (SCAN low). A change of CH drops READY at once. Once the change has passed its synchroniser, the old channel powers down, and the new channel wakes through BIAS and AMP as after EN. Its amplifier turns on 2 µs after the old one turned off, and READY returns 20.5 µs after the change. The new channel's OUT starts from the old channel's level and settles long before READY. A RANGE change of the selected channel works as in one channel. An idle channel's RANGE takes effect at its next wake.

**Scan mode** (SCAN high). The sequencer wakes channel 0 and steps to the next channel on each DONE pulse, in the order 0, 1, 2, 3, 0, and READY_CH names the channel whose sample READY announces. DONE drops READY within a few nanoseconds, a pulse of any width is taken once, and a DONE while READY is low is ignored. The old channel powers down 3 µs after DONE, the next one's amplifier turns on 2 µs later, and READY rises 21 µs after DONE. A scan of four channels therefore takes four times 21 µs plus the ADC's conversion time.

.. image:: switch.png

The plot is the switch bench at tt, 27 °C, drawn by ``make switch-plot`` from ``signoff run signoff/tia4.toml --only spec`` on commit 4615430, where every row was met. Every figure below comes from that run, at tt (3.3 V, 27 °C), slow (ss, 3.0 V, -40 °C, wcs) and fast (ff, 3.6 V, 125 °C, bcs), each corner at its own temperature, except the idle input step, which comes from the CI run on commit e9084ec, where each idle channel holds its IN at VSS. Typical is tt.

===================================================  ======  ======  ======  ======  ===========
Parameter                                            Min     Typ     Max     Unit    Limit
===================================================  ======  ======  ======  ======  ===========
Switch, CH change to READY with OUT within 1 %       20.5    20.5    20.5    µs      ≤ 25
OUT within 1 % after a switch, 10 nA and 0.5 µA      11.8    14.9    15.5    µs
Break before make, amp_en to amp_en                  1.98    1.98    2.00    µs      ≥ 1
Selected OUT moved by an idle IN stepped to 5 µA     0.009   0.010   0.011   mV      ≤ 0.5
Selected tail current against a lone channel                 0.000   0.005   %       ≤ 2
VDD current, one channel awake at 10 nA, 3.9 MΩ      124.1   129.8   135.2   µA      ≤ 360 at tt
VDD current, power-down, IBIAS applied, 125 °C                       118.8   nA      ≤ 800
Scan, DONE to READY of the next channel                      21.0            µs
Scan, sample at READY against the channel's final    0.023   0.026   0.111   %       ≤ 1
Model's switch time against the transistors                  0.006   0.006   µs      ≤ 1
===================================================  ======  ======  ======  ======  ===========

- The switch figures are from 10 nA to 0.5 µA and back, both in 3.9 MΩ; the OUT row's typical is the later of the two switches at tt (14.9 µs to 0.5 µA, against 12.9 µs to 10 nA).
- The scan ran the four channels at 0.5 µA, 10 nA, 2 µA and 0.1 µA, the third in 500 kΩ. The ADC model converts for 5 µs from READY's rise and ends with a 20 ns DONE pulse. Each sample is OUT at READY's rise against the same channel's OUT at DONE. No channel was visited out of turn, and READY was never high while its tagged channel's amplifier was off or another channel's was on.
- The power-down current includes the four channels, the dump and its level shifter.
- The model's switch time is set by READY, as the transistors' is. For OUT alone the model reads from 1.6 µs earlier to 6.1 µs later than the transistors, for the reasons given under Model against transistors.

Not run
-------

- The trim DAC's step error runs at tt, 27 °C only, where signoff draws its mismatch samples.
- The channel's benches simulate the macro's flat extraction, except the loop benches, which must open the loop and so place the leaves themselves with the macro's wiring capacitance on the nets between them. The sequencer's cells are simulated from the kit's SPICE, its output buffers from the kit's layout.
- Mismatch is run with 20 samples, at the three corners. The 1000-sample trim yield is the model's, not the transistors'.
- ngspice has no periodic noise analysis, and its devices are silent in transient. The noise figures are from .noise with the enables static, and the sequencer's clock is not in them.
- The 500 kΩ output noise has no transistor run at the corners. The noise bench runs the 3.9 MΩ range at 27 °C only, and its 500 kΩ spectrum is drawn from the same run at 27 °C.
- The corner crossings (``make crossings``) run each block's shortest bench once, outside CI, last on commit b02435d.
- The VDD-good detector's decision time runs at slow only, where the bias and the comparator are slowest.
- The source capacitance search and the supply rejection curve run at tt, slow and fast, not at the corner crossings. The rejection curve runs at each corner's own temperature only.
- The sequencer's routed netlist is not simulated at gate level, and the flow's GDS is not checked by a DRC or LVS deck. The same holds for the four-channel sequencer.
- The four-channel macro has no layout yet. Its benches run four copies of the channel macro's extraction with estimated loads for the wiring between them, at each corner's own temperature only, and the scan runs once per corner with one set of currents.
