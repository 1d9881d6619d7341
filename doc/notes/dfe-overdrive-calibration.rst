First-tap loop rejected for its own overdrive
=============================================

Cause
-----

The dfe bench sets its even input for 15 mV at the summer output from a secant gain between two held inputs of 60 and 100 mV, and it accepts a loop measurement only where the largest overdrive at a tap-1 step is within 1 mV of 15 mV. The summer bends over that range, so at the crossing of fast transistors with passives at 1.2 the overdrive came out at 16.16 mV. The bench then printed its 1000 ps marker (12.5 UI) for ``tap1_loop``, although the loop itself settled in 33.9 and 33.6 ps for the two decisions (``make crossings`` on commit 64347c7).

Fix
---

A run whose overdrive comes out above 16 mV is run once more, with the summer's gain and offset taken from the mean samples of each sign at its own tap-1 steps. At that crossing the second run gives overdrives of 14.5 to 15.3 mV and a loop of 33.8 ps, 0.42 UI (``make crossings`` on commit 1f08344). At tt the first run stays within the window, so the bench takes no second run and gives 0.504 UI as before (``signoff sim`` of the dfe bench at tt).
