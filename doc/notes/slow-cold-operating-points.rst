Operating points at slow and cold
=================================

Cause
-----

The first ``make crossings`` runs met two operating points that did not converge at ss models, 0.665 V and 0 °C, a crossing that no locked corner covers.

The third transient of the ``dfe`` deck, after the input pattern is set, failed with ngspice's default stepping (timestep too small in the transient's operating point). On the cells with the CTLE tap and the degenerated gain cells, the whole lane deck failed too: with ``.options noopiter gminsteps=0`` source stepping gave up, and every node came out as NaN.

A hand run of the lane deck's operating point alone, with gmin stepping allowed, found it: dynamic and true gmin stepping failed, and source stepping after them completed. A run with 200 source steps and no gmin stepping failed again.

Fix
---

The ``dfe`` deck now starts with ``.options noopiter gminsteps=0``, as the lane decks do, and gives the same tap-1 loop at tt, ss and ff as before (0.506, 0.719 and 0.383 UI, hand runs of the dfe bench). The lane bench keeps its options, since gmin stepping costs about 27 s on the whole lane, and runs a deck once more with gmin stepping where the log shows that the transient's operating point failed. The first log is kept beside the second as ``run.source_stepping.log``.
