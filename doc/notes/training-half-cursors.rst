Shared tap 1 between unequal half cursors
=========================================

Cause
-----

Both DFE halves share the tap codes, while the model's receiver samples the odd half at its own phase. At ss the ck0 to ck180 spacing is 83.9 ps against a UI of 80 ps, and the first post-cursor is 42.0 mV at the even half and 33.8 mV at the odd half (33.5 and 26.9 codes of 1.255 mV). Sign-sign LMS on both halves' votes settled tap 1 at 30, between the two, which leaves 4.3 mV of h1 at the even half and −3.9 mV at the odd half. The data level settled at 58 against 57.5 and 58.6 codes. An earlier run on the same netlists, before the receiver took the odd half's cursors, trained tap 1 to 33.

At tt the halves are 0.9 ps apart and tap 1 ended at 7 against 7.4 and 6.2 codes. At ff the spacing is 79.8 ps and the cursor is negative.

Fix
---

None in the training. A single tap cannot cancel two cursors, so the residual follows from the spacing of the clock phases. The spacing must come closer to one UI at ss, or each half must get its own tap 1 code.
