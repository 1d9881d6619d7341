Lane operating point
====================

Cause
-----

With the project's flops in ``clk_div`` and both demuxes, the lane's operating point failed at tt with ``.options rshunt=1e12``: gmin stepping and source stepping both gave up. The flops' dynamic nodes have no DC path while the clocks stand still, and the divider's loops have more than one solution. Nodesets, ``itl1``, ``gminsteps`` and ``noopiter`` did not help.

The solution that the lane does find sits partly on unstable points. At tt the even error slicer, which is evaluating while ck0 rests high, has ``outp`` and ``outn`` at 0.33 V in the operating point, the middle of its latch. The transient leaves such a point within the first clock period.

Fix
---

The lane decks set ``.options rshunt=1e10 vntol=1e-4``. A 10 GΩ shunt on every node is 1% of the largest resistor in the lane (the 100 MΩ of the offset loop's filter) and changes nothing within a clock period on a flop node. The voltage tolerance of 100 µV is below a tenth of a threshold step.

Keepers on the flops were tried in place of the shunts and were not adopted (see the note on the flop keepers). Without shunts, the lane's operating point at tt converges in 8 CPU seconds by dynamic gmin stepping when the flops are left out (AFE, both DFE halves and ``clk_buf``), and in 19 s by source stepping with ``clk_div`` and its keepers (set A) added. With both demuxes added, no solution was found. With keepers A, gmin and source stepping failed, also with ``noopiter``, and runs with 100 gmin or source steps or with nodesets on the divider, the demux flops and the four slicers found nothing within 3 to 4 CPU minutes and were stopped. Without keepers the run found nothing within 3.5 CPU minutes. These were hand runs of the lane deck with the bench's sources, operating point only.
