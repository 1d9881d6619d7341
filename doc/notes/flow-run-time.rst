Flow run time
=============

Cause
-----

The flow's run on ``kalvex_logic`` (14,339 cells after synthesis, 16,688 after placement; 1,300 of them flops, from ``regs`` 303, ``offset_cal`` 350, ``margin_scan`` 199, ``prbs`` 173, ``lms`` 67, ``deser`` 49 and ``sequencer`` 42) took about 17 minutes of wall time and 29 CPU minutes to reach detailed routing with two threads (``flow`` bench, ``signoff sim``). Synthesis to placement took 4 minutes. With the word logic more than 3 ns from closure, the repair after the clock tree took 5 minutes and the one in global routing 8, and an unbounded repair after the tree had run for 20 minutes without moving the worst slack by more than 0.2 ns. Detailed routing at 40% utilization and a placement density of 0.60 left 3,548, 463 and 269 violations after its first three iterations and none after the fourth, in 26.5 minutes. The whole bench took 46 minutes of wall time and 87 CPU minutes.

Fix
---

Each repair after placement stops after 200 iterations (``flow/repair_bound.tcl``), and the TNS phase repairs the worst 5% of endpoints. Once the word logic closed (doc/notes/flow-word-logic-timing.rst), the repairs ended early and the flow went into CI. The floorplan was widened to 30% utilization and a placement density of 0.50, and the flow runs on four threads. A hand run of the ``flow`` bench then took 2,093 s of wall time and 6,457 CPU seconds, of which detailed routing took 1,408 s for four iterations from 2,743 violations to none. The clock-tree step's hold repair added 1,463 buffers, because both corners share one session and the word clock at its port takes its latency through the divider at the slow corner at both, so the fast corner's hold checks of the outputs see a clock about 200 ps late. The bench's own timing, one corner at a time, does not see that. The flow still does not fit the 30-minute aim, and ``ci_time`` on the pending list says so.
