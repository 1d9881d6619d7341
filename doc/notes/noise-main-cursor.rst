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

None that meets the row. The CTLE now takes its input at the pad, half of the gain cells' bias comes from a constant-gm core, and the summers switch their cleared tap sources off. The lane bench on those cells (signoff sim at each corner, on the cells of commit a09bd65) gives the figures below, with the trained CTLE code inside its range.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Trained CTLE code
     - 3
     - 2
     - 5
   * - rms noise at the summer output (mV)
     - 2.074
     - 1.943
     - 2.179
   * - Main cursor over noise
     - 29.56
     - 30.87
     - 21.67
   * - First gain cell (%)
     - 45.76
     - 43.76
     - 45.25
   * - Summers (%)
     - 20.60
     - 24.55
     - 19.34
   * - Second gain cell (%)
     - 16.26
     - 19.17
     - 14.99
   * - CTLE (%)
     - 15.48
     - 11.21
     - 18.26

The noise is still made after the CTLE, and the main cursor that the CTLE may hand the gain stage is capped by the stage's linear range, so the ratio stays near 30. The attempts on the CTLE's divider and codes, the best of which reached 41.9 at tt while taking the gain stage past its linear range at ss, are in the note on the CTLE input at the pad. A gain cell with less noise of its own or a wider linear range is the next step, and the row stays on the pending list.
