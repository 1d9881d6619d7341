Flow run time
=============

Cause
-----

The flow's run on ``kalvex_logic`` (14,339 cells after synthesis, 16,688 after placement; 1,300 of them flops, from ``regs`` 303, ``offset_cal`` 350, ``margin_scan`` 199, ``prbs`` 173, ``lms`` 67, ``deser`` 49 and ``sequencer`` 42) took about 17 minutes of wall time and 29 CPU minutes to reach detailed routing with two threads (``flow`` bench, ``signoff sim``). Synthesis to placement took 4 minutes. With the word logic more than 3 ns from closure, the repair after the clock tree took 5 minutes and the one in global routing 8, and an unbounded repair after the tree had run for 20 minutes without moving the worst slack by more than 0.2 ns. Detailed routing at 40% utilization and a placement density of 0.60 left 3,548, 463 and 269 violations after its first three iterations and none after the fourth, in 26.5 minutes. The whole bench took 46 minutes of wall time and 87 CPU minutes.

Fix
---

Each repair after placement stops after 200 iterations (``flow/repair_bound.tcl``), and the TNS phase repairs the worst 5% of endpoints. The flow does not fit the CI budget yet. Once the word logic closes, the repairs end early, and the floorplan's utilization must be chosen again for a detailed routing that converges in a few iterations.
