Keepers on the TSPC flops
=========================

Cause
-----

Each flop of ``demux`` and ``clk_div`` holds three nodes by charge alone: x while its clock is high and d is low, y while the clock is high and x is low, and q while the clock is low. Keepers were drawn on every flop to give these nodes a DC path, so that the lane's operating point would converge without shunts. Every device was 1 fin against the flop's 2-fin drivers. Three sets were tried in netlists from the schematics, at the corners given.

.. list-table::
   :header-rows: 1

   * - Set
     - Keepers on each flop
     - Devices a flop
     - demux deck operating point, no shunts
     - clk_div deck at ss, no shunts
   * - none
     - 
     - 0
     - fails at tt
     - toggles, ck4 76.8 ps after ck0
   * - A
     - x held high by y; y held high by q and held low by q through the evaluate foot; q held by its own inverter through a pull-up enabled while the clock is low and a pull-down enabled while y is high
     - 9
     - converges at tt (source stepping, 9.5 CPU s) and at ss
     - ck4 never toggles
   * - B
     - A without the low keeper on y
     - 8
     - fails at ss
     - toggles, ck4 104.6 ps after ck0
   * - C
     - B with y held low by its own inverter and an ungated pull-down on q
     - 10
     - no solution after 3 CPU minutes at ss
     - toggles, ck4 125.8 ps after ck0, ck2 high 63.7% of its period against 52.0%

The low keeper on y in set A is gated by q, which at a rising clock edge still holds the previous cycle's value. When the flop must change q from 1 to 0, x is low and y should stay precharged, but that keeper and the evaluate foot discharge y, and q stays at 1. In ``clk_div`` the reset synchronizer never released ``rst``, so ck4 never toggled. A keeper gated by the flop's own output therefore holds a node only in the direction that fights the main path (as the high keeper on y does) and never in the direction that the main path leaves alone.

Sets B and C keep the flops working at ss but cost 28 to 49 ps of ck4 delay at ss, which the word-capture window of the demux must absorb, and 312 to 390 devices in the lane, 27 to 34% more than its 1146. Neither lets the lane's operating point converge without shunts.

The same runs show a hazard in the flops without keepers. When the clock falls, y precharges and turns on the q pull-down, which connects q to the discharged node between it and the clock foot. A high q then falls by charge sharing, to 0.49 to 0.57 V of 0.735 V at ff in the ``clk_div`` deck, and stays there until the next rising edge.

Fix
---

None of the sets is in the schematics, and the lane keeps its shunts (see the note on the lane operating point). A keeper set that can replace them must hold q in both directions while the clock is low without fighting the output stage at the rising edge, which the clock-gated pull-up of set A does, and must be checked with the demux deck at ss for the ck4 timing. The charge sharing on q is removed by the same keeper.
