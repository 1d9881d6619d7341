Scan edge read from the last clean code
=======================================

Cause
-----

The scanned eye height was the sum of the last clean codes of both signs. The model's eye at 1e-5 ends where the miss rate reaches 1e-5, one expected miss in the 100,000 bits of a step. Near that edge the expected misses grow by a factor of 5 to 20 a code, so the first miss often falls one code inside the edge, and the last clean code lies below it by that code and the fraction of a step between the edge and the code grid. The scan bench's hand runs at tt, ss and ff read 1.24, 2.19 and 2.31 steps below the model (``scan_agreement`` fails at ss and ff).

``benches/scan_odds.py`` draws each code's misses as Poisson counts at the model's own miss rate of a scan run and reads each drawn scan both ways. On the runs of the present lane (``signoff sim build/lead/kalvex.toml scan --corner CORNER``, then ``benches/scan_odds.py`` on the run folder with 2,000 draws and seed 1) the last clean codes read 1.28 to 1.33 steps low on average and exceed two steps in 24 to 36% of the scans.

Fix
---

``margin_scan`` now also reports the misses counted at the first missed code and at the two codes past it (``SCAN_MISSES_POS``, ``SCAN_MISSES_NEG`` and ``SCAN_MISSES_LAST``). The bench fits λ(k) = exp(a + b k) by maximum likelihood to the Poisson counts of four clean codes (zero misses each) and those three codes, and takes each sign's edge where λ reaches one miss in the bits of a step. The scanned height is the sum of both edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model eye at 1e-5
     - Scanned, fitted edges
     - Scanned, last clean codes
     - ``error_steps``
     - Fitted edges beyond two steps, of 2,000 draws
     - Last clean codes beyond two steps, of 2,000 draws
   * - tt
     - 246.96 mV
     - 246.50 mV
     - 243.80 mV
     - 0.15
     - 0.1%
     - 31.4%
   * - ss
     - 170.24 mV
     - 168.62 mV
     - 166.90 mV
     - 0.54
     - 0.1%
     - 35.9%
   * - ff
     - 243.25 mV
     - 241.91 mV
     - 240.08 mV
     - 0.44
     - 0.2%
     - 23.9%

The fitted edges still read 0.5 to 0.95 steps low on average in the draws, because the miss rate rises faster than exponentially below the edge at ff, but none of the three corners comes near two steps.

The exponential fit was later replaced by a fit on a probit scale, as the note on the scan's edge fit describes.
