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

The word logic was rebuilt for one clock. Every flop runs on ``ckdiv``, and the word modules run on gated copies of it that pulse on the edges that raise ``ckword`` (doc/notes/flow-word-enable-fanout.rst). ``deser`` now loads its word on those same edges, so the constraints declare every path between word registers a two-cycle path, and ``ckword`` is a generated clock only at its port, for the register bus and the codes. No second clock tree is built, and the hold checks between the two clocks are gone.

The arithmetic was split over words. ``lms`` counts its agreements and data ones into registers and forms the votes from them in the next word, and each accumulator is compared with the latched step in the word after it, so a code steps from a registered flag. ``offset_cal`` and ``margin_scan`` count ones and misses a word into a register, add them in the next word, and compare the whole count with its limit in a word of its own. ``prbs`` locks on any mismatch in the word, drops the lock on the registered error count of the word before, and adds to its counts one word late. Windows and waits count down from latched values instead of comparing a count with a setting, and settings and counts are no wider than their use. Only the synchronizers, ``deser``, the sequencer and the output codes keep an asynchronous reset. The platform's adder map was switched off (doc/notes/flow-adder-chains.rst).

The added words of latency are absorbed by the settling words of the calibration and the scan, which went from four to six words, and the logic bench passes every case that it passed before.
