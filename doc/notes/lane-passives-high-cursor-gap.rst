Cursor gap with passives high
=============================

Cause
-----

The ``lane`` bench at passives high (tt models, 0.70 V, 25 °C, passives at 1.2) on 141f5fe, run through the configuration that ``make crossings`` writes (``signoff sim build/records_crossings/kalvex.toml lane --corner passives_high -j 1``), made no error in 254 bits with a 170.28 mV eye. Its own row ``cursor_agreement`` misses, with an 8.70 mV gap against 3 mV, all of it in the first post-cursor.

=====================  =========  ======================
Cursor                 Model      Lane's least squares
=====================  =========  ======================
h(-1)                  2.10 mV    1.38 mV
h0                     96.58 mV   99.83 mV
h1                     -3.04 mV   5.66 mV
h2                     -17.84 mV  -19.14 mV
=====================  =========  ======================

The model's h1 is negative at CTLE code 4, so training leaves tap 1 at code 0, while the lane's h1 is positive. Tap 2 at code -27 leaves 1.15 mV of h2. The main cursor over the noise is 42.72 against 50, as at the locked corners. Why the model's first post-cursor is 8.7 mV below the lane's at this crossing was not found.

Fix
---

None yet.
