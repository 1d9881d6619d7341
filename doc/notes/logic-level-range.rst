Logic data level beyond the threshold range
===========================================

Cause
-----

The data level adapts in error-threshold codes, and the threshold reaches 63 codes (about 190 mV at 3 mV a step). Once the main cursor lies above that, the level pins at 63 and the taps lose their reference. A tap vote carries information only while some data ones fall below the threshold. As the taps approach their cursors the ones close up around the main cursor, every one lands above the threshold whatever the previous bits were, and the taps stop short.

Case ``large_main_cursor`` of the ``logic`` bench (model only, no corner) has h0 = 220 mV with the cursors of the slow-corner case. The level ended at 63, and tap 1 at 32 against its cursor of 38.3 codes (35 with the reset values of ``LMS_STEP`` and ``LMS_SETTLE``), so the case fails. In the ``scan`` bench runs on the present cells the level ended at 63 at tt, ss and ff. The block simulations of the same cells give a main cursor of 248 mV at tt against a threshold full scale of 212 mV, and 248 mV at ff against 221 mV. At ss the main cursor of 193 mV lies close to the full scale.

Fix
---

None in the logic, which cannot move the threshold beyond its DAC. Bit 8 of ``STATUS`` now reports a level at full scale, so software can see that the taps may be short. The main cursor at the slicer input must stay below the threshold full scale at every corner, by the CTLE code and the gain before the summer or by a larger threshold step. The summer's gain was then lowered to about 0.57 (note "Summer gain against the threshold range"), and the trained levels of the lane are now 45 to 53 at tt, ss and ff. The case stays in the bench as a listed miss, because its main cursor lies beyond the full scale by construction and no logic can train a level there. The ``logic`` bench prints it on every run and counts it apart from the failures.
