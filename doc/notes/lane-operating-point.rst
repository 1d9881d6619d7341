Lane operating point
====================

Cause
-----

With the project's flops in ``clk_div`` and both demuxes, the lane's operating point failed at tt with ``.options rshunt=1e12``: gmin stepping and source stepping both gave up. The flops' dynamic nodes have no DC path while the clocks stand still, and the divider's loops have more than one solution. Nodesets, ``itl1``, ``gminsteps`` and ``noopiter`` did not help.

Fix
---

The lane decks set ``.options rshunt=1e10 vntol=1e-4``. A 10 GΩ shunt on every node is 1% of the largest resistor in the lane (the 100 MΩ of the offset loop's filter) and changes nothing within a clock period on a flop node. The voltage tolerance of 100 µV is below a tenth of a threshold step. A flop with weak keepers or a static output stage would remove the need, and is listed as pending.
