Lane operating point
====================

Cause
-----

With the project's flops in ``clk_div`` and both demuxes, the lane's operating point failed at tt with ``.options rshunt=1e12``: gmin stepping and source stepping both gave up. The flops' dynamic nodes have no DC path while the clocks stand still, and the divider's loops have more than one solution. Nodesets, ``itl1``, ``gminsteps`` and ``noopiter`` did not help.

The solution that the lane does find sits partly on unstable points. At tt the even error slicer, which is evaluating while ck0 rests high, has ``outp`` and ``outn`` at 0.33 V in the operating point, the middle of its latch. The transient leaves such a point within the first clock period.

Fix
---

The lane decks first set ``.options rshunt=1e10 vntol=1e-4``, and keepers on the flops did not replace the shunts (see the note on the flop keepers). Without shunts, the lane's operating point at tt converged in 8 CPU seconds by dynamic gmin stepping when the flops were left out (AFE, both DFE halves and ``clk_buf``), and in 19 s by source stepping with ``clk_div`` and its keepers (set A) added. With both demuxes added, no solution was found. With keepers A, gmin and source stepping failed, also with ``noopiter``, and runs with 100 gmin or source steps or with nodesets on the divider, the demux flops and the four slicers found nothing within 3 to 4 CPU minutes and were stopped. Without keepers the run found nothing within 3.5 CPU minutes. These were hand runs of the lane deck with the bench's sources, operating point only.

``clk_div`` and both demuxes now use static flops, and the lane needs neither the shunts nor the tolerance. The lane deck, built as the lane bench builds it with the shunt line taken out and the bench's own ``.options noopiter gminsteps=0``, finds its operating point by source stepping in 1.3 CPU seconds at tt, 1.2 s at ss and 2.8 s at ff, with no singular-matrix warning. A 100-bit run at tt, ss and ff with the codes of the last trained lane then gives no error in 100 compared bits, 53 error-slicer ones and none paired with a data zero. The block simulations of the model at tt and ss, run with and without the shunt line, agree within 0.1% in every parameter but those that the shunts had pulled through the offset loop's filter: the loop corner (2019 against 2022 Hz at tt) and the cal leak (0.503 against 0.506 mV at tt), and at ss the offset step of ``cal`` (0.207 against 0.208 mV).

The operating points at tt with and without the shunts show which nodes were held only by leakage, because a 10 GΩ shunt moves such a node. No flop node moved by more than 1 mV. The nodes that moved are listed below. Each sits behind devices that are off by design, and none of them stops the operating point from converging, so none was given a DC path.

.. list-table::
   :header-rows: 1

   * - Node
     - Moved by the shunts (mV)
     - Why it floats
   * - ``tap2s`` of each summer
     - 42.5 and 54.1
     - tap 2 code 0, so every switch of its DAC is off
   * - ``tail`` of the odd StrongARMs
     - 3.9
     - precharged while ck180 is low, held through the input pair below threshold
   * - ``fp``, ``fn`` and the subtracting pair's tails of ``doc``
     - 2.6
     - not floating: the shunts load the 56 MΩ of the offset loop's filter
   * - inner node of the divider's NOR gates
     - 0.4
     - between the reset pfet, off in reset, and the pfet below it

No node of the varactors in ``gain_cell`` moved, and the lane's operating point without shunts prints no warning for them, so they were left as drawn. Their warning comes from the model's internal nodes (``#di`` and ``#t``) of a device whose drain and source share one net, at the all-zero first guess, and the bench's MOS load capacitors give the same warning. The ``gainstage`` bench at ss without its shunt prints "singular matrix" at ``xsecond.n7#di`` three times, converges by gmin stepping, and gives the same gain (8.215 dB), bandwidth (25.18 GHz) and compression (568 mVppd) as with the shunt. Its loop gain rises from 27.71 to 27.87 because the shunts no longer load the filter (``signoff sim`` of the bench and of a copy without the shunt, on a private configuration).
