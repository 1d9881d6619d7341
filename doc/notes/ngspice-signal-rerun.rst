ngspice dying by a signal
=========================

Cause
-----

In two CI runs in a row the ``budget`` bench at tt saw ngspice die by signal 11 (exit -11) during the fifth CTLE code of its pulse-response deck, which ran the eight codes as eight transients from one session. The same deck ran cleanly when it was run again by hand in a copy of that run folder, in ``signoff sim`` of the same bench, and in the ``lane`` and ``scan`` benches of the same CI runs. The cause inside ngspice was not found.

Fix
---

Each CTLE code's pulse response is now a deck of its own, which gave the same figures to the last digit in ``signoff sim`` of the budget bench at tt. kalvex/ngspice.py also runs a deck that dies by a signal once more, keeps the first log as run.signal.log beside the second, and says so on the bench's standard error. A second death, or any other non-zero exit, still fails the bench. Only the completed run's log is read.
