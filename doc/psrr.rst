Supply rejection
================

Written by ``make psrr-curve`` (tools/psrr_curve.py) on commit 74c152d, from the runs of ``signoff sim signoff/tia.toml psrr`` in ``build/psrr``. Do not edit by hand.

The psrr bench drives VDD with a unit AC source and gives the rejection as ``-20 log10 |v(out)|``, with the channel awake at 0.25 µA, 20 pF at OUT and 10 pF at IN. It sweeps 10 points a decade from 1 kHz to 10 MHz in each range, at each corner's own temperature. The 100 kHz point is the psrr_100k row's figure. The 4 MHz column lies between sweep points and is read on a straight line in log frequency.

======  ============  ==========  ===========  ============  ==========  ==========  ===========
Range   Corner        1 kHz (dB)  10 kHz (dB)  100 kHz (dB)  1 MHz (dB)  4 MHz (dB)  10 MHz (dB)
======  ============  ==========  ===========  ============  ==========  ==========  ===========
500 kΩ  tt, 27 °C     89.0        71.7         51.4          29.4        18.5        12.1
500 kΩ  slow, -40 °C  88.2        70.2         50.9          31.1        19.1        12.6
500 kΩ  fast, 125 °C  91.8        73.5         52.4          27.3        17.4        11.4
3.9 MΩ  tt, 27 °C     75.1        61.1         41.0          29.1        18.7        12.4
3.9 MΩ  slow, -40 °C  74.7        59.4         42.0          30.2        19.2        12.8
3.9 MΩ  fast, 125 °C  75.3        63.2         40.1          27.7        17.6        11.6
======  ============  ==========  ===========  ============  ==========  ==========  ===========

From 1 MHz to 4 MHz, where PMIC regulators switch, the rejection is least at 4 MHz in every range and corner.
