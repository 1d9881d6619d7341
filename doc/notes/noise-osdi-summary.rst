Noise summary of the OSDI transistors
=====================================

Cause
-----

The noise analysis of the front end prints, for every device, its integrated output noise and then that of each of its noise sources. For the BSIM-CMG transistors, which ngspice 45 loads through OSDI, the device's own line is not its noise. In a hand run of the front-end noise deck at tt (CTLE code 7, 1 MHz to 100 GHz) the input devices of the first gain cell were printed at 332 V rms and those of the even summer at 5051 V rms, against 2.0 mV rms for the whole output. Some source names are also printed twice, once with zero and once with a value. The resistors' lines are right.

The sources themselves are right. In the same run the resistors' device lines gave 1.483 mV rms and the transistors' sources 1.334 mV rms, whose root sum of squares, 1.9954 mV, is ngspice's own total to five digits.

Fix
---

A device that has sources in the summary is counted by the root sum of squares of its sources, and any other device by its own line. The devices must then add up to ngspice's total within 1% of its power, and the integrated output spectrum must match that total within 1%, or the lane bench fails. Both checks are covered by the noise unit tests.
