Slicer references at reduced current
====================================

Cause
-----

The first cut of the reduced references kept 26 fins on the unit device N4 and halved the unit current with 1-fin and 2-fin mirror devices (N1 to N3) where 2-fin and 4-fin devices had been. The small mirrors do not copy at their fin ratio, so the unit current came out about 10% above half. At tt the error reference's common mode sat at 516.7 mV against 532.9 mV before the change (hand operating point beside ``rx_bias``), and the threshold step, which follows the same current, would have been high by as much.

Fix
---

N4 is set by measurement (44 fins in ``slicer_ref`` and 29 in ``slicer_trim``) so that each reference's common mode lies within 6 mV of the old cell's at tt, ss and ff. The step follows the same current, and the ``threshold`` bench gives 3.07 mV at tt against 3.05 mV before.
