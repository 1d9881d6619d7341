Logic trim search with data leaking during cal
==============================================

Cause
-----

The first ``cal_leak`` case ran the trim search with a 64-word window (512 decisions a slicer a trial) and 0.1 of the data leaking through the CTLE during ``cal``. Slicer ``ee`` ended at a trim of 10 against an exact 11.50, a residual of 1.5 steps (``logic`` bench, case ``cal_leak``, receiver seed 7, model only, no corner). The leaking data spreads the samples about the offset by about ±17 mV on the slow-corner channel, so the share of ones changes by only a few percent a trim step. One wrong trial near the end of the successive approximation then moves the result by a whole step, and the rounding trials can only choose between that result and the step above.

In six more receiver seeds at 64 words the worst residual was 1.1 steps at a leak of 0.1, 2.9 at 0.2 and 2.2 at 0.3.

Fix
---

The search keeps its reset window of 256 words wherever data can leak, and the ``cal_leak`` case runs at that window. In the same six seeds the worst residual was then 0.7 steps at a leak of 0.1, 0.9 at 0.2 and 1.3 at 0.3. The CTLE's own design deck leaves 1.2 mVppd at its output during ``cal``, far below these leaks, so the window is not lengthened further. A shorter ``CAL_WINDOW`` must only be written where the CTLE leaks nothing.
