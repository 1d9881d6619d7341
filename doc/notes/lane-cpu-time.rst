Lane CPU time
=============

Cause
-----

The first pulse-response runs took 45 CPU seconds a CTLE code. The transient print step of 1 ps also capped the time step, the load was a whole DFE half with two ``slicer_ref`` cells of 104 devices each, and most of the time went into evaluating BSIM-CMG devices.

Fix
---

The pulse runs load the summer with its two slicers held in reset and a fixed reference, and use a 4 ps step, which moved the pulse response by about 1 mV against 1 ps. The lane uses a 4 ps step as well, which moved the inner eye by 0.4 mV against 2 ps in a 60-bit run at tt. A pulse run now takes about 9 s a code, and the whole lane bench 14 minutes at tt. Fewer devices in ``slicer_ref`` would cut it further.
