Flow adders built as ripple chains
==================================

Cause
-----

With the word logic on two-cycle paths, the worst setup path after the clock tree was the PRBS checker's 32-bit bit count, -151 ps at the slow corner. Its adder was a chain of 30 half adders (HAxp5) with an inverter after each, 1,030 ps from the count's flop to the saturation mux (OpenROAD on ``4_cts.odb`` of a ``flow/run.sh`` run, slow Liberty, propagated clocks). The platform's adder map (``ADDER_MAP_FILE``) turns every adder into such a chain before abc sees it.

Fix
---

``flow/config.mk`` sets ``ADDER_MAP_FILE`` empty, so yosys and abc build the adders, and abc picks faster structures. In the next run the PRBS counts no longer failed at placement.
