Demux and divider at slow and cold
==================================

Cause
-----

The clocking decks were run at six crossed corners: slow and cold (ss models, 0.665 V, 0 °C, passives at 1.2), fast and hot at low supply (ff models, 0.665 V, 95 °C, passives at 0.8), and tt with passives at 1.2 and 0.8, ss with 0.8 and ff with 1.2. ``clk_buf`` runs at all six. ``clk_div`` and ``demux`` failed at slow and cold, where the flops' off devices leak least.

The ``clk_div`` deck's operating point failed with its 1 TΩ shunts. The ``demux`` deck found its operating point with 10 GΩ shunts, but the transient stopped 16 ps in with a time step too small on the error demux's supply current. With ``method=gear`` the same deck runs through, and the data demux has no word error, but the error demux reads bit 0 of its first checked word (captured at 1.62 ns) at 0.64 V where a zero was sent. The clock buffer's bias is still settling at that time (see the note on the ``clk_buf`` operating point), and whether the flop or the integration is at fault was not found.

Fix
---

The ``clk_div`` deck first used the same 10 GΩ shunts as the ``demux`` deck and the lane, and then ran at all six crossings, while the ``demux`` failure at slow and cold stayed open.

Both cells now use static flops (see the note on the flop keepers), and both decks run at all six crossings with no shunts and the default integration. ``clk_div`` rests with ck4 high in reset and has a 641 ps ck4 period at each of them. The demux gives no word error at any crossing, and the word register's data settles before ck4 by the margins below (hand runs, one deck at a time).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Data settled before ck4 (ps)
     - Data changing again after ck4 (ps)
   * - slow and cold
     - 48.2
     - 111.8
   * - fast and hot at 0.665 V
     - 27.8
     - 132.2
   * - tt, passives at 1.2
     - 37.9
     - 122.1
   * - tt, passives at 0.8
     - 29.9
     - 130.1
   * - ss, passives at 0.8
     - 41.4
     - 118.6
   * - ff, passives at 1.2
     - 29.2
     - 130.8

