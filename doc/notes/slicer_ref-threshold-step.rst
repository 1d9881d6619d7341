Slicer reference threshold step at the slicer input
===================================================

Cause
-----

The threshold DAC gave 3.03 mV a step in ``refp - refn`` at tt, but the StrongARM's reference pair does not pass that difference to the input at unity. The ``threshold`` bench finds the input differential at which the error slicer flips at codes 0, ±16, ±32, ±48 and ±63, and the reference pair passed 0.89 of ``refp - refn`` at tt and ss and 0.86 at ff. The step at the slicer input was therefore 2.69 mV at tt, 2.68 mV at ss and 2.71 mV at ff, below the specification's 2.7 to 3.3 mV at two corners (``signoff sim build/slicer/kalvex.toml threshold --corner ss``, and likewise at tt and ff).

Fix
---

R1 and R2 were raised from 1650 Ω to 1830 Ω, so a threshold step is 3.37 mV in ``refp - refn`` and about 3.0 mV at the input. N7 and N8 went from 54 to 21 fins to keep the common mode at 533 mV, next to the summer's output. The bias still comes from ``rx_bias``, so the product of cell current and R1 holds over the resistor spread.

==================  ===========  ==========  ==========  =========
Corner              refp - refn  Pair ratio  Input step  DNL
==================  ===========  ==========  ==========  =========
tt                  3.367 mV     0.904       3.047 mV    0.016 LSB
ss                  3.337 mV     0.902       3.035 mV    0.010 LSB
ff                  3.503 mV     0.874       3.078 mV    0.039 LSB
slow and cold       2.786 mV     0.991       2.801 mV    0.030 LSB
fast, hot, 0.665 V  3.528 mV     0.855       3.072 mV    0.033 LSB
tt, R and C +20%    3.523 mV     0.879       3.116 mV    0.015 LSB
tt, R and C -20%    3.136 mV     0.924       2.924 mV    0.015 LSB
==================  ===========  ==========  ==========  =========

The pair ratio is the flip at code 16 less that at code -16 over the same difference of ``refp - refn``. The step and DNL at the input come from every code's ``refp - refn`` carried across a monotone cubic through the measured flips. The crossed corners were run with the same bench on headers outside the sign-off configuration. Slow and cold is the closest to a limit, 0.10 mV above 2.7 mV, because the reference step itself falls to 2.79 mV there.
