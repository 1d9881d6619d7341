Demux and divider on the kit's standard cells
=============================================

Cause
-----

The first ``demux`` and ``clk_div`` were built from the kit's standard cells (DFFHQNx1, DFFASRHQNx1, INVx and BUFx), whose netlists carry their parasitic networks. The demux alone, driven by ideal clocks, had not finished 2 ns of transient after 8 CPU minutes, which puts a 25 ns lane far beyond the CI budget. A deck with ``clk_buf`` and the kit's flops also failed its operating point.

Fix
---

Both cells use the project's own true single-phase clocked flops, drawn with the project's devices: 9 transistors for a plain flop and 11 for one with reset. The demux has 161 devices and the divider 50. ``benches/blocks/demux.sp`` runs both demuxes from one ``clk_div`` with PRBS7 and gives no word error at tt, ss and ff. q0 is always an odd-half bit and q7 an even-half bit. This departs from the architecture, which names the kit's cells, and the change has not had a review of its own, so it stands on the pending list.
