ngspice dying by a signal
=========================

Cause
-----

In one CI run the ``budget`` bench at tt failed because ngspice died by signal 11 (exit -11) during the fifth CTLE code of its pulse-response deck, after four codes had been written. The same deck ran cleanly when it was run again by hand in a copy of that run folder, and the same pulse deck ran cleanly in the ``lane`` and ``scan`` benches of the same CI run. No other run of the day's block simulations died this way. The cause inside ngspice was not found.

Fix
---

kalvex/ngspice.py runs a deck that dies by a signal once more, keeps the first log as run.signal.log beside the second, and says so on the bench's standard error. A second death, or any other non-zero exit, still fails the bench. Only the completed run's log is read.
