Trim yield
==========

Written by ``make trim-yield`` (tools/trim_yield.py) on 2026-12-23, on commit 524461b (clean), from the signoff run in ``build/wip/run_tia_8909def``. Do not edit by hand.

The model figures are the model's, over 1000 samples drawn with seed 1. The transistor figures are the trim bench's own mismatch samples, on the same run.

Method
------

- The raw offset at 27 C is drawn around each corner's mean with the sigma of the mismatch run at tt, 27 C (0.607 mV over its 20 samples).
- The production trim reads OUT once at zero input, 27 C and code 16, with a reading error of 124 uV rms, the model's output noise in the 500 kOhm range from 1 Hz to 1 MHz at tt. It picks the code with the nominal step of 0.906 mV.
- At each corner and temperature the raw offset is gain x (27 C offset) + shift, a straight line fitted to the 20 transistor samples of the same run, and each code moves it by the trimrange bench's code step there.
- The replay column runs the same law on the transistor samples' own readings, without reading error, and gives the largest difference from the trim bench's trimmed offsets.

Yield
-----

======  ========  =====  ==========  =========  ================  ============================================  =====================  ====================================  ===========
Corner  Temp (C)  Gain   Shift (mV)  Step (mV)  Model worst (mV)  Model yield                                   Transistor worst (mV)  Transistor yield                      Replay (mV)
======  ========  =====  ==========  =========  ================  ============================================  =====================  ====================================  ===========
tt      -40       0.925  -0.056      0.735      0.621             1000/1000 within 2 mV                         0.425                  20/20 within 2 mV                     0.120
tt      27        1.000  -0.000      0.906      0.712             1000/1000 within 1 mV, 1000/1000 within 2 mV  0.443                  20/20 within 1 mV, 20/20 within 2 mV  0.128
tt      125       1.076  +0.149      1.184      1.306             1000/1000 within 2 mV                         0.659                  20/20 within 2 mV                     0.178
slow    -40       0.926  -0.056      0.747      0.615             1000/1000 within 2 mV                         0.414                  20/20 within 2 mV                     0.120
slow    27        1.000  -0.000      0.919      0.733             1000/1000 within 1 mV, 1000/1000 within 2 mV  0.443                  20/20 within 1 mV, 20/20 within 2 mV  0.127
slow    125       1.074  +0.126      1.199      1.321             1000/1000 within 2 mV                         0.635                  20/20 within 2 mV                     0.178
fast    -40       0.924  -0.056      0.725      0.628             1000/1000 within 2 mV                         0.437                  20/20 within 2 mV                     0.121
fast    27        1.000  -0.000      0.893      0.690             1000/1000 within 1 mV, 1000/1000 within 2 mV  0.457                  20/20 within 1 mV, 20/20 within 2 mV  0.128
fast    125       1.079  +0.210      1.170      1.331             1000/1000 within 2 mV                         0.725                  20/20 within 2 mV                     0.173
======  ========  =====  ==========  =========  ================  ============================================  =====================  ====================================  ===========

Misses
------

No model sample missed a limit at any corner and temperature.
