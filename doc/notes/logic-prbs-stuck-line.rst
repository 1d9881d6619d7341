Logic PRBS checker on a stuck line
==================================

Cause
-----

The first checker locked after any four words that it predicted without error from the received bits. A line stuck at zero predicts zero at every tap, so the checker locked on it and then counted every bit as correct. In a copy of the logic without the fix, case ``prbs_stuck_line`` of the ``logic`` bench (model only, no corner) failed because the checker locked within 200 words on an all-zero line.

Fix
---

A word counts toward the lock only if the received history is one that a PRBS register can hold. For PRBS7 the last 7 bits must not all be zero, and for PRBS31 the last 31. With this rule the checker stays unlocked on the stuck line in both orders, and the case passes.
