clk_div word clock race
=======================

Cause
-----

ck4 was first registered on ck180 so that its edges would land half a ck0
period after the demux shift registers change. With the 120 um route and 16
word flop clocks on BUFx4, the flop and buffer take about 107 ps at tt, and ck4
rose 27 ps after ck0. The shift registers change about 30 ps after ck0, so the
word register raced its own data.

Fix
---

The ck4 register is clocked by ck0. The same delay now puts the ck4 rising
edge between the shift register changes. With the static flops, the word
register in the demux deck sees its data settle 33.8 ps before ck4 and change
again 126.2 ps after it at tt (55 and 102 ps with the TSPC flops), and 23.5 ps
before it at ff. ck4 follows ck0 by 52.0 ps at tt, 77.5 ps at ss and 37.4 ps at
ff in the clk_div deck. The capture time follows the buffer delay, so a change
to the ck4 buffer or its load must be checked with the demux deck.
