Data leaking past the CTLE during cal
=====================================

Cause
-----

The parameters gave ``cal_leak`` as 0, so the receiver view passed no data while ``cal`` was set. The CTLE's own design deck leaves about 1.2 mVppd of data at its output during ``cal``, coupled through the gate-drain capacitance of the idle input pair, and the offset search sees that data through the gain stage and the summer.

Fix
---

``kalvex/blocks.py`` takes one more pulse response at the chosen CTLE code, from the deck of the others (channel, CTLE, gain stage, loaded summer and both slicers) with ``cal`` set. Both responses are sampled at the chosen phase, and the share is the ratio of their cursors' root sum of squares with the sign of their correlation. The leaked pulse takes a path of its own through the coupling capacitance and need not be a scaled copy of the normal one, and this ratio keeps the spread that the leaked data adds around the offset. The cost is one transient of 3.5 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - CTLE code
     - ``cal_leak``
     - Main cursor without ``cal``
   * - ss
     - 4
     - 0.00291
     - 192.7 mV
   * - tt
     - 4
     - 0.00061
     - 248.2 mV
   * - ff
     - 6
     - −0.00072
     - 249.0 mV

The figures are from the ``scan`` bench (``signoff sim build/model2/kalvex.toml scan --corner CORNER``), and the ``budget`` bench gave the same share at ss. The share changes sign between ss and ff, which fits the neutralizing capacitors scaling with ``cscale`` while the gate-drain capacitance that they cancel does not. That cause was not checked by a run of its own. At ss the leaked main cursor is 0.56 mV, the correlation of the two sets of cursors is 0.96, and the leaked cursors add up to 0.86 mV. Every share is far below the 0.1 that the ``cal_leak`` case of the ``logic`` bench passes.
