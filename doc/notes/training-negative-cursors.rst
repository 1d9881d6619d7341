Trained taps against negative post-cursors
==========================================

Cause
-----

The CTLE code of the widest eye over-equalizes the channel at every corner, so the second post-cursor at the slicer input is negative, and at ff the first one too. The tap DACs have no sign, and sign-sign LMS drives a tap against a negative cursor down to 0, where it rests. Tap 2 trained to 0 at tt, ss and ff, and tap 1 to 0 at ff, so the DFE leaves these cursors in the eye.

.. list-table::
   :header-rows: 1

   * - Corner
     - CTLE code
     - h1, even and odd half
     - h2, even and odd half
     - Trained tap 1 and tap 2
   * - tt
     - 4
     - 9.5 and 7.9 mV
     - −13.8 and −13.6 mV
     - 7 and 0
   * - ss
     - 4
     - 42.0 and 33.8 mV
     - −9.4 and −9.2 mV
     - 30 and 0
   * - ff
     - 6
     - −6.0 and −5.7 mV
     - −16.2 and −16.3 mV
     - 0 and 0

The figures are from hand runs of ``kalvex.blocks.simulate`` at each corner followed by ``kalvex.training.train`` on its parameters. The tap steps were 1.29, 1.26 and 1.31 mV for tap 1 and 0.64, 0.63 and 0.66 mV for tap 2 at tt, ss and ff.

Fix
---

None in the training, which behaves as the logic is specified. Either the taps must cover negative cursors (a sign bit on each DAC and in the LMS), or the CTLE code must be chosen among those whose first two post-cursors are not negative. Until then up to 16 mV of second post-cursor stays in the eye uncancelled.
