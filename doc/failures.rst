Design failures
===============

Each entry is a failure met while the channel was built, with its cause and the fix that stands in the sources now.

Idle feedback branch pulled OUT toward the rail at a range change
-----------------------------------------------------------------

- Seen in the range bench at tt, 27 C: going from 3.9 MOhm to 500 kOhm at 0.5 uA, OUT dipped to 0.254 V against a limit of 0.3 V from the rail.
- Cause: with its gate open, the idle 500 kOhm branch floated up to OUT, so Cf_lo held no charge. When the gate closed, the branch node fell from 2.1 V to 0.2 V and about 3 pC landed on IN, and the loop overshot below the new final value.
- Fix: while the amplifier is on, the idle branch node is clamped to VSS by a small NMOS, so Cf_lo already holds about OUT - 0.2 V when it joins. The clamps are off in power-down, so OUT still floats. The least rail distance is now 0.41 V at tt, 0.37 V at fast, 125 C and 0.44 V at slow, -40 C (range bench, schematic).

Power-down operating point was singular
---------------------------------------

- Seen in every bench that starts in power-down: ngspice reported a singular matrix on the feedback resistor nodes and the operating point failed.
- Cause: in power-down OUT, both feedback chains and their capacitors have no DC path at all.
- Fix: ``rshunt=1e13`` in the simulator options of the signoff configuration. It carries 0.36 pA at 3.6 V, far below the 10 nA output leakage limit.

Sequencer counted two clock edges per cycle in d_cosim
------------------------------------------------------

- Seen in the first wake runs: READY rose 12.5 us after EN, and MAKE lasted 3 clocks instead of 4.
- Cause: the input bridge had a band between its low and high thresholds, so every clock edge passed through X, and Icarus treats both 0 to X and X to 1 as rising edges.
- Fix: one threshold at VDDL/2 in the bench harness. The counts are now exact and wake-up at tt, 27 C is 23.5 us.

Level shifter came up high during a cold supply ramp
----------------------------------------------------

- Seen in a scratch run of the shifter at -40 C with VDD and VDDL ramped together over 10 us: the output reached 1.88 V.
- Cause: the VDDL-presence detector is a weak stack of long PMOS devices, which could not pull its node up as fast as VDD rose.
- Fix: a 5 um by 5 um MIM capacitor from VDD to the detector node, so the node follows the ramp. The output now stays below 17 mV in every corner and ramp from 1 us to 100 us.

Detector current too high at fast, 125 C
----------------------------------------

- Seen in a scratch run: 9.5 nA of VDD current for each shifter, against a power-down budget of 200 nA for the whole channel.
- Fix: the detector devices were lengthened to 8 um, which halved it to 4.9 nA.
