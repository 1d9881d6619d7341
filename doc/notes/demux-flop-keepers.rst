Keepers on the TSPC flops
=========================

Cause
-----

Each flop of ``demux`` and ``clk_div`` holds three nodes by charge alone: x while its clock is high and d is low, y while the clock is high and x is low, and q while the clock is low. Keepers were drawn on every flop to give these nodes a DC path, so that the lane's operating point would converge without shunts. Every device was 1 fin against the flop's 2-fin drivers. Three sets were tried in netlists from the schematics, at the corners given, and then a static flop in place of the TSPC flop (set D).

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
   * - D
     - none, the flop replaced by a static master-slave flop with clocked feedback
     - 16 in place of 9 (11 with reset)
     - converges at tt, ss and ff, no word error
     - toggles, ck4 77.5 ps after ck0

The low keeper on y in set A is gated by q, which at a rising clock edge still holds the previous cycle's value. When the flop must change q from 1 to 0, x is low and y should stay precharged, but that keeper and the evaluate foot discharge y, and q stays at 1. In ``clk_div`` the reset synchronizer never released ``rst``, so ck4 never toggled. A keeper gated by the flop's own output therefore holds a node only in the direction that fights the main path (as the high keeper on y does) and never in the direction that the main path leaves alone.

Sets B and C keep the flops working at ss but cost 28 to 49 ps of ck4 delay at ss, which the word-capture window of the demux must absorb, and 312 to 390 devices in the lane, 27 to 34% more than its 1146. Neither lets the lane's operating point converge without shunts.

The same runs show a hazard in the flops without keepers. When the clock falls, y precharges and turns on the q pull-down, which connects q to the discharged node between it and the clock foot. A high q then falls by charge sharing, to 0.49 to 0.57 V of 0.735 V at ff in the ``clk_div`` deck, and stays there until the next rising edge.

Set D gives up the TSPC flop. Each latch of the static flop is a transmission gate into a node that an inverter and a second transmission gate hold while the latch is opaque, as in a standard-cell DFF, so every node is driven by a gate whatever the clock does and nothing fights the data path at either edge. Each cell makes the complement of each of its clocks with one inverter. The flop does not invert, so the demux loses its four output inverters, and the divider's reset and counter logic moves into a NOR gate or an inverter ahead of each flop. The demux grows from 161 to 278 devices and the divider from 50 to 88, which takes the lane from 1162 to 1434 devices (23% more).

The design decks ran with no rshunt and no vntol option (hand runs of ``benches/blocks/demux.sp`` and ``benches/blocks/clk_div.sp``). Both operating points converge by source stepping at tt, ss and ff, the demux gives no word error, and ck4 keeps its place against ck0.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ck4 after ck0, TSPC flops (ps)
     - 51.6
     - 76.8
     - 37.0
   * - ck4 after ck0, static flops (ps)
     - 52.0
     - 77.5
     - 37.4
   * - word register data settled before ck4 (ps)
     - 33.8
     - 53.4
     - 23.5
   * - word register data changing again after ck4 (ps)
     - 126.2
     - 106.6
     - 136.5
   * - q after ck4 (ps)
     - 42.8
     - 68.8
     - 27.7

The shift registers now change 23.6 ps (tt) to 34.3 ps (ss) after ck0, later than with the TSPC flops, so the word register's data settles 53.4 ps before ck4 at ss against 76.3 ps before. A hand run of one word flop, with d swept against ck4 in 2 ps steps among seven others on the same clocks, found that a rising d must arrive 8.5 ps before ck4 at ff and 15.7 ps before it at ss, and that a falling d is still taken when it arrives 5.7 ps after ck4 at ss. The window therefore leaves 15 ps of setup margin at ff and 38 ps at ss, and the shift registers change 16.7 ps after ck0 at ff, beyond the hold time of the next flop. In the demux deck at ss each demux draws 122 µA against 70 µA, and the divider 110 µA against 94 µA.

A 100-bit lane run at tt with the TSPC flops and shunts and one with the static flops and no shunts, run side by side with the same codes, took 5164 time points each. The transient took 174.8 and 229.4 CPU seconds, 31% more, and 45.8 s of the difference was spent loading the devices.

Fix
---

Both cells use the static flop of set D, and their design decks run without shunts. The lane's operating point then converges without shunts too (see the note on the lane operating point). The charge sharing on q is gone with the dynamic nodes.
