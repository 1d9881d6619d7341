Logic adaptation settle window
==============================

Cause
-----

The adaptation reports settled when a whole ``LMS_SETTLE`` window leaves tap 1, tap 2 and the level within two codes of their values at its start. With the settle window raised only to the 16 words that the other loops take as their least, case ``lms_settle_zero`` of the ``logic`` bench (model only, slow-corner channel, ``LMS_STEP`` of 32) still failed. The loop reported ``READY`` after 767 words with tap 1 at 2, tap 2 at 1 and the level at 18, against cursors of 38.3, 22.5 and 26.7 codes. In the first windows the level is still finding the data and the taps move only once every several windows, so a window shorter than a few steps sees the codes still. Hand runs of the same bring-up with settle windows of 64, 128, 256 and 512 words converged within two codes of every cursor.

Fix
---

``lms`` raises the settle window to at least 16 words and at least four times the step when it starts, so a step of 32 gives 128 words. ``lms_settle_zero`` now reaches ``READY`` with the codes within two of their cursors, and the loop's copy of the window reads 128.
