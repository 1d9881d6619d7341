Offset loop gain of the two-stage integrator
============================================

Cause
-----

The two-stage integrator first kept the former loop's stage loads: an 8-fin diode beside a 48-fin source on the common mode in the second stage, and R9 at 3 kΩ. Its loop gain was 25.0 at tt with 95.8% of the offset removed, where the former three stages gave 41, so ss would miss. A 4-fin diode raised it, but the corner followed the subtracting pair's transconductance and reached 3.71 kHz at ff against the limit of 4 kHz, and ss held only 95.6% of the offset removed. The loop gain is the amplifier's DC gain times the gain from ``bp`` − ``bn`` back to the sense, and the corner follows only the second factor, so the second factor had to fall and the first rise.

``signoff sim`` of ``offset_loop`` gave:

.. list-table::
   :header-rows: 1

   * - Second-stage diode, R9
     - Loop gain tt, ss, ff
     - Corner tt, ss, ff
     - Offset removed tt, ss, ff
   * - 8 fins, 3 kΩ
     - 25.0, not run, not run
     - 2.17 kHz, not run, not run
     - 95.8%, not run, not run
   * - 4 fins, 3 kΩ
     - 38.7, 24.9, 39.6
     - 2.15, 1.14, 3.71 kHz
     - 97.2%, 95.6%, 97.3%
   * - 2 fins, 4 kΩ
     - 44.7, 28.0, 45.2
     - 1.79, 0.96, 3.07 kHz
     - 97.5%, 95.9%, 97.6%
   * - 1 fin, 4 kΩ
     - 55.3, 33.7, 55.6
     - 1.78, 0.96, 3.07 kHz
     - 98.0%, 96.6%, 98.1%

Fix
---

R9 is 4 kΩ, which brings the ff corner to 3.07 kHz, and the second stage's diode is one fin beside 55 on the common mode, so the stage's gain is set mostly by the output conductance. The planted fault ``doc_degeneration`` now enters R9 as 40 kΩ.
