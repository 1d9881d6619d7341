Slicer sensitivity search
=========================

The model takes the data slicer's offset and sensitivity from a transient of one slicer clocked at the bit rate (``kalvex.blocks.slicer``). Each clock cycle tries one input, and the latch split is read a UI less 5 ps after the clock edge. An input is resolved when the split stands at 80% of the supply or more on its own side of the offset. The sensitivity is the distance from the offset of the nearest resolved input above every unresolved one.

Cause
-----

The inputs were one grid, ±0.01 to ±5 mV taken in turn. At tt the offset (about -0.075 mV) fell between two grid levels and every level resolved, so the sensitivity was the distance from the middle of that bracket to its ends, 0.025 mV, a figure of the grid and not of the slicer (Design review, D11). At ss the grid gave an offset of -0.75 mV and a sensitivity of 0.55 mV. Both were wrong. Each level followed one of the other sign, and a small input at ss leaves the latch holding its last decision at full swing, so an input that did not move the latch passed for a resolved one whenever the level before it had the same sign.

Fix
---

The search in ``kalvex/slicer.py`` tries every input after a lead of 5 mV of the other sign, so an input counts as resolved only where it turned the latch over. The grid comes first. Up to three closer runs follow, each with inputs at 2 to 1/64 of the half-width either side of the middle of the band left by the runs before, from the highest input that gave a zero to the lowest that gave a one. Near the offset the latch's history decides as much as the input, and a one can lie below a zero, so the offset is the middle of that band whether it is a gap or an overlap. A run that would repeat the band of the run before is not made. Where every input resolved, the search stops with an error, because it has not found the sensitivity.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset, grid (mV)
     - Sensitivity, grid (mV)
     - Offset, search (mV)
     - Sensitivity, search (mV)
     - Farthest unresolved input (mV)
   * - tt
     - -0.075
     - 0.025
     - -0.078
     - 0.0187
     - 0.0156
   * - ss
     - -0.750
     - 0.550
     - -0.150
     - 0.850
     - 0.699
   * - ff
     - -0.150
     - 0.050
     - -0.154
     - 0.0020
     - 0.0012

The grid figures at ss and ff are from the block simulations of ``signoff sim`` of ``lane`` on the grid search, and at tt from a hand run of ``kalvex.blocks.slicer`` on it. The search figures are from the block simulations of ``signoff sim`` of ``lane`` at each corner, and the tt figures agree with those that the ``budget`` bench printed. At 16 Gb/s and tt (``lane16`` bench) the search gives an offset of -0.150 mV and a sensitivity of 0.650 mV, against -0.750 and 0.550 mV from the grid. At ss every input within 0.5 mV of the offset left the latch where its lead had put it, which agrees with the StrongARM's unresolved small inputs at ss on the pending list. The search took two runs at ss and at 16 Gb/s, where the first closer run left the band as it was, and four at tt and ff. It takes about 60 s of wall time at a corner with four runs, against about 8 s for the grid alone.
