Design review
=============

The channel plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it and reported only faults they could show. Each finding below was fixed in the plan before any circuit was drawn. A second review later added two cases on the sequencer (S1 and S2).

The last column names the bench that covers each finding and its result. Results are from ``signoff run signoff/tia.toml`` on commit 526c7ca, with the op-amp extracted from its layout and the other blocks on the schematic with estimated wire loads, except the R10 timings, which are from ``signoff sim signoff/tia.toml trim --corner tt`` and from the trim command alone on earlier commits.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Pure rhigh is 1.45 times nominal at slow and -40 C, so the 3.9 MOhm branch would need OUT = 3.04 V at 0.5 uA on a 3.0 V supply.
     - blocks a row
     - Each branch is rhigh in series with rppd, 40 % rhigh at typical. The 3.9 MOhm branch is 4.82 MOhm at slow and -40 C, and OUT stays 0.44 V from the rail.
     - range at slow, -40 C: the least rail distance at slow is 0.44 V at -40 C and 0.43 V at 125 C, and convert at slow reads 616.7 kOhm and 4816 kOhm with errors of +0.04 % and +0.03 %
   * - R2
     - A follower at OUT = VDD - 0.2 V puts the input pair at 2.8 V common mode on a 3.0 V supply, so the loop gain that is measured belongs to a mode that is never used.
     - blocks a row
     - opamp_loop keeps both inputs at VREF and sets OUT with a DC source in series with the feedback.
     - opamp_loop at 0.3 V, VDD/2 and VDD - 0.3 V: least margin 73.5 degrees (fast, -40 C) over the three levels
   * - R3
     - Cf sized at typical gives about 40 degrees at fast and 125 C, and a Cf large enough there makes the wake time 24 to 28 us.
     - blocks a row
     - Cf_hi is 0.55 pF, set for R Cf of 2.9 us at slow and -40 C. The op-amp has a unity-gain frequency of 4.9 MHz at tt, 27 C (opamp_loop), and its output stage carries about 49 uA at tt with zero input (operating point of the trimrange deck).
     - tia_loop at fast, 125 C and wake at slow, -40 C: 62.3 degrees in the 3.9 MOhm range at fast, 125 C, and wake-up 20.5 us at slow, -40 C
   * - R4
     - The EN synchroniser takes up to 3 us, so 3 + 3 + 18 counts reach 24 us before any settling margin.
     - degrades margin
     - Bias count 2. The counts run on the synchronised amp_ok, which adds 2 us that the budget did not show. The READY count, first 17, is now 14: OUT settles 17.4 us after EN at the slowest crossing (sf, 3.6 V, 125 C, 10 nA), and 14 counts raise READY three clocks later, at 20.5 us against the 25 us limit.
     - wake at every corner: 20.5 us at every corner and temperature, set by READY. OUT settles 8.7 to 16.7 us after EN over the 27 wake runs, and by 17.4 us over the 42 wake runs of make crossings on commit 7fb388c. The cocotb bench wakes with EN 1 ns before and 1 ns after a clock edge and checks the exact edge of each output.
   * - R5
     - The gate on-resistance adds to R. A small NMOS gives 4 to 5 kOhm at fast and 125 C, +1.5 % against the 298 kOhm branch.
     - blocks a row
     - The 500 kOhm gate NMOS is 5.6 um wide, 325 Ohm at fast and 125 C (0.082 % of R, printed by convert).
     - convert against a replica resistor: error +0.081 % at fast and +0.038 % at slow in the 500 kOhm range
   * - R6
     - With 0.3 mV per unit at 27 C the step falls to 0.23 mV at -40 C, and the short side reaches only 7.0 mV.
     - blocks a row
     - The unit is 0.45 mV at 27 C and 0.36 mV or more at -40 C. Code 16 is the middle code.
     - trimrange at every corner and temperature: spans of +10.87 mV and -11.59 mV at fast, -40 C, the least of nine runs
   * - R7
     - Every one of 20 samples must hold, and a 2.8 sigma sample with a PTAT correction drifts past 2 mV at 125 C.
     - blocks a row
     - Input pair of 240 um2 each, loads in strong inversion, trim read in the 500 kOhm range. Budget 1.82 mV at 2.8 sigma.
     - trim over 20 samples at every corner and temperature: trimmed offset within 0.50 mV at 27 C and 0.82 mV over every corner and temperature, raw sigma 0.63 mV. make trim-yield on the same run: 1000 of 1000 model samples within 1 mV at 27 C and within 2 mV everywhere, the worst 1.37 mV at fast, 125 C (``doc/trim_yield.rst``)
   * - R8
     - At fast and 125 C OUT sits at 0.35 V in the 500 kOhm range, and closing the 3.9 MOhm gate pulls it to about 0.30 V.
     - blocks a row
     - The mixed resistor raises that branch to 395 kOhm (OUT 0.40 V). The idle branch is also clamped to VSS while the amplifier is on, so its capacitor is charged before it joins.
     - range at fast, 125 C with 20 ns steps at the gate edges: least rail distance 0.366 V at fast, 125 C
   * - R9
     - With VDDL, CLK and EN up while VDD ramps, the sequencer counts blind and raises READY with the analog part unpowered.
     - risk
     - amp_en returns from the VDD side as amp_ok, and the counts run only while it is high. A VDD-good detector now holds amp_ok low while VDD is under its threshold (N3 below), which also covers a VDD ramp much slower than the 14 us count.
     - startup, VDD lost and ramped late with EN high: READY stayed low with VDD missing and rose after VDD returned, at every corner (own rows ready_waits_for_vdd and ready_after_vdd). The cocotb bench holds amp_ok low through a whole wake and drops it part-way through AMP and BREAK, and READY stays low, or falls on the third edge after amp_ok drops, in each case.
   * - R10
     - A trim reading as a transient costs a CPU minute, and 360 of them exceed the CI time.
     - risk
     - The trim bench is three operating points and no transient.
     - one trim run (tt, 125 C, sample 1, three operating points) takes 8.2 s of CPU when the trim command is timed on that run's header and netlist. The 80 trim runs at tt took 9.4 CPU minutes, and the whole signoff run on commit 72e0529 took 5.5 minutes on 8 cores
   * - S1
     - READY is still high just after RANGE changes, so a host that waits for READY reads the old range.
     - blocks a use
     - READY is gated with the raw RANGE pin equal to the active range, so it falls at once.
     - range, own row ready_falls_on_range: READY falls 3.6 to 4.1 ns after RANGE changes, in both directions. The cocotb bench changes RANGE 1 ns after a clock edge in both directions and checks that READY is low before the next edge. The planted fault tests/faults/seq_ready_ungated.patch removes the gating and the bench reports failures.
   * - S2
     - At 10 nA OUT starts at the rail after wake-up and decays for 21 us.
     - blocks a row
     - Both branches are selected for the first three clocks of AMP, so IN charges without OUT reaching a rail.
     - wake at 10 nA, 0.25 uA and 0.5 uA, own rows wake_10na and wake_500na: 20.5 us at every corner and temperature for all three currents, set by READY. At 10 nA and slow, -40 C, OUT settles 11.8 us after EN

Plan beyond the specification
-----------------------------

A later review of the plan for the VDD-good detector, the channel macro and the four-channel macro found five cases (N1 to N5). N3 and N5 concern the detector, N4 the behavioural view, N2 the four-channel sequencer and N1 the four-channel macro's shared bias. All five are built, and each has its run below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - tia4 with one channel selected: each idle bias leaf shunted ibias to VSS in power-down, so three idle channels would hold the shared IBIAS near 10 mV and the selected channel would have no bias. Removing that shunt alone is not enough: the idle start-up devices and the cascode-gate mirrors, all on ibias, would take the reference.
     - blocks a row
     - ``spice/bias.spice`` takes IBIAS through a series NMOS switch closed by the leaf's own enable, and the parking, start-up device and mirrors sit on the inner side of it. ``spice/tia4.spice`` has one dump to VSS on the pin side, on while no channel's bias_en is high. ``layout/bias.py`` draws the switch, and the leaf keeps its size.
     - ``signoff run signoff/tia4.toml --only spec`` on commit 4615430, every row met: shared_bias_tail, the selected channel's tail current against a lone channel's on its own reference, differs by at most 0.005 % (fast; limit 2 %); powerdown_current with IBIAS applied and all four channels down is 118.8 nA at fast, 125 °C (limit 800 nA), with IBIAS held at 20.3 mV by the dump. The single channel's 35 rows were met with the switch at every corner, and the leaves' configuration passed with the bias leaf drawn with it (CI run on commit 1c05977).
   * - N2
     - Scan mode with a DONE pulse one ADC clock wide (125 ns at 8 MHz): the 1 MHz two-flop synchroniser catches it one time in eight, so the scan sticks. READY stays high for 2 to 3 clocks after DONE, so the ADC starts a second conversion on a channel that is being switched off, and that DONE then skips a channel.
     - risk
     - In ``rtl/seq4.sv`` DONE clocks a capture flop that is armed only while READY is high, drops READY at once, and is cleared once the sequencer has stepped.
     - ``benches/seq4`` (``python3 -m okasense.seq4bench``, run by ``make test``): an ADC model that converts whenever READY is high, with DONE pulses of 20 ns, 0.5 us and 3 us at random phases (fixed seed), with and without stray DONE pulses while READY is low. Each channel is sampled once, in order, over two rounds, READY falls in the time step of DONE, and no sample is tagged with a channel whose amp_en was low. 0 of 35 tests failed, and tests/test_seq4bench.py passed in the CI run on commit ea5d28f. In transistors, the scan bench of ``signoff/tia4.toml`` runs the four extracted channels with ``rtl/seq4.sv`` and an ADC model whose DONE pulse is 20 ns: each channel was visited once, in order, with no tag on a channel whose amp_en was low, and each sample within 0.111 % of its channel's final, at tt, slow and fast (scan_failures 0, scan_sample; ``signoff run signoff/tia4.toml --only spec`` on commit 4615430).
   * - N3
     - VDD soft start from 0 V with VDDL, CLK and EN up: the AND gate and the down-shifter pass a 1 from about 0.6 V, while the comparator and the bias have no headroom until about 1.5 V, so an unbiased comparator output would decide READY. With IBIAS missing at full VDD the same happens.
     - risk
     - out2 is pulled up only by a PMOS mirrored from ibias, so nothing drives it high without bias, and a divider-gated NMOS and the power-down parking hold it low.
     - vdd_ramp, own row ready_waits_for_vdd_ramp: with a 200 us ramp READY rises at 3.11 V at tt, 3.14 V at fast and at the full 3.0 V at slow (limit 2.70 V), and is high at the end of the ramp. no_ibias, own row ready_waits_for_ibias: READY stays low at every corner. vddgood_supply in the leaves' configuration: on DC sweeps from VDD = 0 V the output stays below 0.05 V up to 2.65 V with IBIAS and up to 3.6 V without it, at every corner and temperature (limit 0.3 V). Signoff runs of both configurations on commit bcff5cb.
   * - N4
     - Four behavioural channel views on one ADC net: a real output has no high-impedance state, so four outputs would be a multiple-driver error, and a channel that is off and writes 0.0 would look like a driven sample of 0 V.
     - risk
     - ``rtl/tia_view.sv`` has out_driven beside its real OUT and holds OUT while the output stage is off. ``rtl/adc_bus.sv`` passes the driven channel's voltage, gives NaN when none drives and raises conflict with an error when two do.
     - ``tests/test_view.py`` at tt and slow: four views enabled one at a time never drive together and the net reads NaN in the break-before-make gap, two views driven at once are flagged, and the view's final OUT, wake and range settling match ``okasense/model.py``. Passed in the CI run on commit ea5d28f. ``tests/test_view4.py`` runs ``rtl/tia4_view.sv`` (``rtl/seq4.sv`` on four channel views and ``rtl/adc_bus.sv``) through the scan sequence with DONE pulses of 20 ns, 0.5 us and 3 us at random phases (fixed seed): each channel sampled once, in order, within 0.1 % of the model's final, at most one view driving and NaN while none does at every change; the planted fault tests/faults/adc_bus_holds_last_voltage.patch fails 4 of its 4 tests. Passed in the CI run on commit 1c05977.
   * - N5
     - Wake at slow on a sample whose threshold is 2.95 V: 50 mV over the threshold is 3.5 mV at the comparator, and a low-current comparator may take 1 to 3 us, which adds straight to READY.
     - degrades margin
     - The detector must decide within the 2 us BIAS step.
     - vddgood_valid in the leaves' configuration, at slow on all 20 samples, each with VDD 50 mV over its own rising threshold: 1.47 us to 1.68 us from the enable to a valid output (limit 2 us), signoff run of bcff5cb. The channel's wake rows stay at 20.5 us at every corner with the detector in the path.

Corner crossings
----------------

Each block's shortest bench also ran once at 17 crossings of process, supply, temperature and passives (``make crossings``, results in ``crossings/results.rst``). Every row was met at every crossing. C1 came close enough to change the design, and C2 came from a bench added later.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At sf, 3.6 V, 125 C with wcs passives, the leaking output PMOS floats OUT to 3.58 V in power-down. With the first cut of the op-amp, the closing gate lifted IN to 0.62 V at wake-up, OUT sat at VSS for about 9 us, and at 10 nA it settled only 0.20 us before READY rose.
     - degrades margin
     - The op-amp change that met the PSRR row (third attempt in ``doc/failures.rst``) parks the mirror gate at VSS in power-down, so the output gates start high on enable and OUT heads toward VSS at once.
     - make crossings on commit 7fb388c, with the extracted op-amp and the 14-count READY: OUT settles 4.9 us before READY at that crossing and at least 3.1 us before it over all 42 wake runs (sf, 3.6 V, 125 C, typical passives, 10 nA). The 0.20 us figure came from an earlier make crossings run on the first cut, whose results file was replaced.
   * - C2
     - Zero input after another channel held OUT at VDD: gate leakage floats IN to 1.37 V, and OUT settles 64.6 us after EN (fast).
     - blocks a row
     - IN clamped to VSS in power-down.
     - wake_shared_out_high, met (CI, 5bb1a21).
