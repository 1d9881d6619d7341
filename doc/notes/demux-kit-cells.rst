Demux and divider on the kit's standard cells
=============================================

Cause
-----

The first ``demux`` and ``clk_div`` were built from the kit's standard cells (DFFHQNx1, DFFASRHQNx1, INVx and BUFx), whose netlists carry their parasitic networks. The demux alone, driven by ideal clocks, had not finished 2 ns of transient after 8 CPU minutes, which puts a 25 ns lane far beyond the CI budget. A deck with ``clk_buf`` and the kit's flops also failed its operating point.

Fix
---

Both cells use flops of the project's own, drawn with the project's devices. They were true single-phase clocked flops of 9 transistors (11 with reset) and are now static master-slave flops of 16 (see the note on the flop keepers). The demux has 278 devices and the divider 88. ``benches/blocks/demux.sp`` runs both demuxes from one ``clk_div`` with PRBS7 and gives no word error at tt, ss and ff. q0 is always an odd-half bit and q7 an even-half bit. This departs from the architecture, which names the kit's cells, and the change has not had a review of its own, so it stands on the pending list.
