Demux and divider at slow and cold
==================================

Cause
-----

The clocking decks were run at six crossed corners: slow and cold (ss models, 0.665 V, 0 °C, passives at 1.2), fast and hot at low supply (ff models, 0.665 V, 95 °C, passives at 0.8), and tt with passives at 1.2 and 0.8, ss with 0.8 and ff with 1.2. ``clk_buf`` runs at all six. ``clk_div`` and ``demux`` failed at slow and cold, where the flops' off devices leak least.

The ``clk_div`` deck's operating point failed with its 1 TΩ shunts. The ``demux`` deck found its operating point with 10 GΩ shunts, but the transient stopped 16 ps in with a time step too small on the error demux's supply current. With ``method=gear`` the same deck runs through, and the data demux has no word error, but the error demux reads bit 0 of its first checked word (captured at 1.62 ns) at 0.64 V where a zero was sent. The clock buffer's bias is still settling at that time (see the note on the ``clk_buf`` operating point), and whether the flop or the integration is at fault was not found.

Fix
---

The ``clk_div`` deck uses the same 10 GΩ shunts as the ``demux`` deck and the lane, and then runs at all six crossings with ck4 high in reset and a 641 ps ck4 period. The ``demux`` failure at slow and cold is open. It belongs with the flops' dynamic nodes (see the note on the flop keepers), and it is listed as pending.
