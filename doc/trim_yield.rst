Trim yield
==========

Written by ``make trim-yield`` (tools/trim_yield.py) on 2026-12-23, on commit 2ea9d27 (clean), from the signoff run in ``build/signoff/tia``. Do not edit by hand.

The model figures are the model's, over 1000 samples drawn with seed 1. The transistor figures are the trim bench's own mismatch samples, on the same run.

Method
------

- The raw offset at 27 C is drawn around each corner's mean with the sigma of the mismatch run at tt, 27 C (0.630 mV over its 20 samples).
- The production trim reads OUT once at zero input, 27 C and code 16, with a reading error of 123 uV rms, the model's output noise in the 500 kOhm range from 1 Hz to 1 MHz at tt. It picks the code with the nominal step of 0.906 mV.
- At each corner and temperature the raw offset is gain x (27 C offset) + shift, a straight line fitted to the 20 transistor samples of the same run, and each code moves it by the trimrange bench's code step there.
- The replay column runs the same law on the transistor samples' own readings, without reading error, and gives the largest difference from the trim bench's trimmed offsets.

Yield
-----

======  ========  =====  ==========  =========  ================  ============================================  =====================  ====================================  ===========
Corner  Temp (C)  Gain   Shift (mV)  Step (mV)  Model worst (mV)  Model yield                                   Transistor worst (mV)  Transistor yield                      Replay (mV)
======  ========  =====  ==========  =========  ================  ============================================  =====================  ====================================  ===========
tt      -40       0.934  -0.050      0.735      0.747             1000/1000 within 2 mV                         0.510                  20/20 within 2 mV                     0.153
tt      27        1.000  +0.000      0.906      0.724             1000/1000 within 1 mV, 1000/1000 within 2 mV  0.502                  20/20 within 1 mV, 20/20 within 2 mV  0.108
tt      125       1.065  +0.148      1.184      1.338             1000/1000 within 2 mV                         0.730                  20/20 within 2 mV                     0.104
slow    -40       0.934  -0.050      0.747      0.729             1000/1000 within 2 mV                         0.501                  20/20 within 2 mV                     0.153
slow    27        1.000  +0.000      0.919      0.737             1000/1000 within 1 mV, 1000/1000 within 2 mV  0.505                  20/20 within 1 mV, 20/20 within 2 mV  0.108
slow    125       1.064  +0.124      1.199      1.351             1000/1000 within 2 mV                         0.817                  20/20 within 2 mV                     0.107
fast    -40       0.933  -0.050      0.725      0.764             1000/1000 within 2 mV                         0.520                  20/20 within 2 mV                     0.153
fast    27        1.000  -0.000      0.893      0.716             1000/1000 within 1 mV, 1000/1000 within 2 mV  0.478                  20/20 within 1 mV, 20/20 within 2 mV  0.108
fast    125       1.067  +0.214      1.170      1.368             1000/1000 within 2 mV                         0.693                  20/20 within 2 mV                     0.097
======  ========  =====  ==========  =========  ================  ============================================  =====================  ====================================  ===========

Misses
------

No model sample missed a limit at any corner and temperature.
