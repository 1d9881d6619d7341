Main cursor over the front end's noise
======================================

Cause
-----

The row ``main_cursor_over_noise`` asks for a trained main cursor of at least 50 times the rms noise at the summer output, and the linear front end misses it at both corners that were run. Most of the noise is made after the termination's tap, which halves the signal but not the noise, so the first gain cell alone carries over 40% of the noise power. The figures below are from the lane bench (signoff sim on commit 1c5b459), which trained CTLE code 7 at both corners. Noise is integrated from 1 MHz to 1 THz at the even summer's output, and each share is that block's part of the noise power.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Model's main cursor h0 (mV)
     - 63.41
     - 52.71
   * - rms noise at the summer output (mV)
     - 2.073
     - 1.844
   * - Main cursor over noise
     - 30.59
     - 28.59
   * - First gain cell (%)
     - 45.40
     - 41.20
   * - Summers (%)
     - 20.62
     - 27.41
   * - Second gain cell (%)
     - 16.20
     - 19.43
   * - CTLE (%)
     - 14.14
     - 9.69
   * - Termination (%)
     - 2.96
     - 1.82
   * - Offset loop (%)
     - 0.53
     - 0.35
   * - Channel and transmitter (%)
     - 0.16
     - 0.10

The bias and the slicers, held in reset, carry less than 0.005% each. The ff corner was not run.

Fix
---

None yet. The row stands as the target for the redesign of the CTLE, bias and summer, whose lane runs print these figures.
