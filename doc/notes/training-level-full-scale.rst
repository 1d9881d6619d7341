Trained data level at full scale
================================

Cause
-----

The logic's bring-up was run in Verilator on the model's receiver with parameters from the block simulations of each corner (``kalvex.blocks.simulate``, then ``kalvex.training.train``, hand runs). At tt and ff the main cursor at the slicer input lies beyond the error threshold's full scale, so the data level ended at 63 and bit 8 of ``STATUS`` was set (``STATUS`` 0x116). The bring-up still ended in ``READY``.

.. list-table::
   :header-rows: 1

   * - Corner
     - CTLE code
     - Main cursor, even and odd half
     - Threshold full scale (63 codes)
     - Trained level
   * - tt
     - 4
     - 248.2 and 249.1 mV
     - 212.4 mV
     - 63 (73.6 codes exact)
   * - ss
     - 4
     - 192.7 and 196.5 mV
     - 211.2 mV
     - 58 (57.5 and 58.6 exact)
   * - ff
     - 6
     - 247.7 and 247.4 mV
     - 220.7 mV
     - 63 (70.7 codes exact)

In these runs the pinned level did not visibly cost the taps. At tt tap 1 ended at 7 against cursors of 7.4 and 6.2 codes, and at ff both post-cursors are negative, so both taps rest at 0 whatever the level. A corner whose first post-cursor is large and positive would show the shortfall of the ``large_main_cursor`` case of the ``logic`` bench.

Fix
---

None in the training, which reports the level that the logic found and the status word with bit 8. The lane's error threshold is set at half the trained level (code 31 at tt and ff), which still lies far below every data one. The main cursor was brought within the threshold range by the summer's gain (note "Summer gain against the threshold range"). The ``lane`` bench's hand runs at tt, ss and ff then trained levels of 53, 45 and 51, with bit 8 of ``STATUS`` clear.
