Offset calibration on the other half's word positions
=====================================================

Cause
-----

The demux captures the ck180 half's bit first in every byte, so at the capturing ``ck4`` edge q0 holds the oldest ck180 decision, q1 the oldest ck0 decision, and so on to q7. With bit 0 the earliest, the even positions of ``dout`` and ``eout`` carry the ck180 half (slicers ``do`` and ``eo``) and the odd positions the ck0 half (``de`` and ``ee``). ``offset_cal`` counted ``data_word[2*index]`` as ``de`` and the odd bits as ``do``, so the search for ``trim_de`` watched the ``do`` slicer, which ``trim_de`` does not move, and likewise for the other three. On any real offset each search ran to a rail, ``CAL_FLAGS`` read 15 and the bring-up stopped at status 10.

No bench showed it. The model's slicer view handed the logic the ck0 half at the even positions, the order that the RTL assumed, and the transistor lane ran with the trims found on that model, which were 0 because the lane has no mismatch. The lane's alignment rows paired error bits with data bits only.

Runs
----

- The lane bench reads which slicer each ``dout`` and ``eout`` position carries, by matching each position's bits over the compared words to each slicer's own decisions read from its outputs. ``signoff sim`` of ``lane`` at tt on cb6a575 and at ss and ff on 8506de1 gave the ck180 half at every even position and the ck0 half at every odd one, at each corner. The tt run's table read again against the former order gives 16 positions of 16 off.
- With the model's view in the demux's order (commit 8873dd9) and the RTL unchanged, the ``logic`` bench failed 18 of its 25 cases. ``offsets_both_signs``, with offsets of +12.4, −9.3, −20.6 and +17.1 mV on ``de``, ``ee``, ``do`` and ``eo``, ended in status 10 against ``READY``.

Fix
---

``offset_cal`` counts ``de`` and ``ee`` at the odd bits of the word and ``do`` and ``eo`` at the even ones, where the demux puts them. The demux, the half-rate slicers and the flow's input constraints are unchanged. The model's slicer view takes the demux's order from ``CK0_PARITY`` in kalvex/model.py, and the own row ``demux_positions`` holds the transistor lane to that order at tt, ss and ff, with ``wireload_demux_positions`` at doubled wire loads and ``lane16_demux_positions`` at 16 Gb/s.

After the fix the ``logic`` bench failed none of its cases, with the listed miss ``large_main_cursor`` failing as before. The lane at ss and ff on 8506de1 made no error in 254 bits with eyes of 118.06 and 84.66 mV, the same as the CI run of 0d53b65, and every trim trained to 0. The same held at 16 Gb/s and at ss with every wire load doubled (``lane16`` and ``wireload`` on 8506de1). On 8873dd9 with the fix in the working tree, the ``scan`` bench read 0.09, 0.16 and 1.11 steps at tt, ss and ff against 0.09, 0.11 and 1.11 before, and the ``budget`` bench gave the margins of the CI run of 0d53b65 at every corner.

Each slicer's decisions at its positions are the only evidence of the half. With the error threshold at half the data level every data one fires the error slicer, so a half's data and error slicers decide alike over the window, and the bench prints ``demux_positions_both_kinds`` for the positions where the two cannot be told apart (16 at every corner).
