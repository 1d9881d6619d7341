Flow setup and hold slack of the word logic
===========================================

Cause
-----

``deser`` loads ``data_word`` and ``error_word`` on the ckdiv edge that lowers ckword, so every path from them into the ckword registers has one ckdiv period (640 ps), not a word period. The logic behind them does its arithmetic in that cycle: ``lms`` sums its three 16-bit sign-sign votes in a chain of 16 additions and then adds and compares the 20-bit accumulators, ``offset_cal`` and ``margin_scan`` count ones in a chain and add and compare 32-bit counts, and ``prbs`` counts mismatches into a 32-bit error count. On the slow Liberty these paths take up to about 3.6 ns of logic.

After placement, with ideal clocks and before timing repair, 769 endpoints failed setup. The worst slack of each module was -4165 ps in ``lms``, -3046 ps in ``offset_cal``, -2607 ps in ``margin_scan``, -1296 ps in ``prbs`` and -262 ps in ``sequencer`` (its 32-bit timer compare, a whole word period).

The word clock also reaches its registers late. It passes the divider flop, the cells that synthesis put behind it, the root gate and a tree of 1,249 sinks, so at the slow corner it arrives 674 ps after the edge at the port, against 71 ps for ckdiv. Every path from the ckdiv domain into the word domain then needs about 600 ps of hold delay inside a setup window of 640 ps. The flow's hold repair inserted chains of up to 15 buffers and still left the reset synchroniser's removal check short.

On the routed layout, each corner timed alone in OpenSTA with its own demux input delays, the extracted parasitics and the 5% derate, the worst setup slack was -3279.4 ps and the worst hold slack -320.1 ps at the slow corner, and -1235.9 ps and -161.1 ps at the fast corner (``flow`` bench, ``signoff sim build/flow/kalvex.toml flow``). Routing itself left no violation.

Fix
---

No constraint can remove either failure, and the floorplan does not bear on them. The RTL needs a word register stage behind ``deser``, vote and ones counts summed as balanced trees and registered, and the wide add-and-compare steps split over two word clocks. The word logic is better clocked by ckdiv with ckword as an enable, so that one tree serves both and the word paths become two-cycle paths. Either change adds latency to the calibration, adaptation, scan and PRBS loops, so it must be made together with the logic bench's cases. It is not made yet, and the flow's slack rows stand on the pending list.
