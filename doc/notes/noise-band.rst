Noise band at the summer output
===============================

Cause
-----

The output noise density of the front end is flat at about 13.6 nV/√Hz up to a few GHz and falls by only 20 dB a decade above the summer's output pole, so a band that ends at 100 GHz leaves noise out. In a hand run of the front-end noise deck at tt (CTLE code 7) the rms noise at the even summer's output grew as follows with the band's upper end, from 1 MHz.

.. list-table::
   :header-rows: 1

   * - Upper end
     - Density there (nV/√Hz)
     - rms noise (mV)
   * - 10 GHz
     - 12.8
     - 1.334
   * - 100 GHz
     - 1.62
     - 2.000
   * - 1 THz
     - 0.20
     - 2.073
   * - 10 THz
     - 0.02
     - 2.082

The 100 GHz band gave 3.9% less than the 10 THz one. The part the summers make is wideband, so their share grew from 14.8% to 21.3% of the noise power.

Fix
---

The noise is integrated from 1 MHz to 1 THz. A second analysis over 100 kHz to 10 THz gives ``noise_band_change_pct``, the growth of the rms noise from the band to the wider one, which was 0.42% at tt and 0.43% at ss in the lane bench at the trained code 7 (signoff sim on commit 1c5b459). Below 1 MHz the density is about 16 nV/√Hz, so the decade from 100 kHz adds almost nothing.
