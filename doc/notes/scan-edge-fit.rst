Scan edge fit on a curved miss rate
===================================

The locked row ``scan_agreement`` missed at ss in the CI run of 8fb52d5 with 94.77 mV scanned against the model's 102.56 mV at 1e-5, 2.54 steps against at most 2. A signoff sim of ``scan`` at ss on the branch scanfit before the change (commit 141f5fe) gave the same figures and counts. Codes ±1 to ±17 were clean, and codes 18 to 20 gave 49, 1,154 and 5,566 misses above the centre and 41, 890 and 4,833 below it, over 100,000 bits a step.

Cause
-----

The bench fitted one exponential, λ(k) = exp(a + b k), by maximum likelihood to four clean codes and the three counted codes. Near a noise-limited edge the logarithm of the miss rate is curved: the counts above rise 24 times from code 18 to 19 and 4.8 times from 19 to 20. The fit follows the large counts, so its slope is too shallow at the edge, and it put the edges at 15.34 and 15.61 codes on these counts. The model's receiver over 1e6 bits a code puts both at 17.07 (review finding G1). How low the fit reads depends on where the edge falls between codes, so a change that moves the edge by a fraction of a code can flip the row. ``benches/scan_odds.py`` (2,000 draws, seed 1) on the run folders of the present lane gave the exponential fit a mean error of −1.21, −1.20 and −1.23 steps at tt, ss and ff.

Fix
---

``edge_code`` in benches/scan.py takes each edge on a probit scale. The miss rate at a code is its count over the bits that the logic counts at that step (``SCAN_BITS`` rounded up to whole 16-bit words, 16 words at least, both halves together). The inverse normal of the rate is about straight in the threshold for a noise-limited edge. The line through its values at the first missed code and the next is followed to the inverse normal of 1e-5, and that code is the edge. The third count is not used. Counts that are equal or fall at the two codes, a zero at the second, a saturated count (65,535) or a rate of one raise a ValueError that names the counts, and the bench fails.

On the recorded ss counts the fit puts the edges at 17.05 and 17.06 codes, 104.46 mV, against the model's 104.50 mV on a converged grid (review finding G1). The model's eye on its present grid is 102.56 mV, about 2 mV low (review finding G2), and that difference is most of the remaining ``error_steps`` at ss.

The runs below are signoff sims of ``scan`` on the branch scanfit at commit 815fd42, one corner each, and ``benches/scan_odds.py`` on their run folders with 2,000 draws and seed 1. The mean error is against the model's eye at 1e-5, and the refused draws are those whose counts the fit does not accept.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model eye at 1e-5
     - Scanned, probit edges
     - ``error_steps``
     - Mean error, probit
     - Rms error, probit
     - Beyond two steps
     - Refused draws
     - Mean error, exponential
   * - tt
     - 100.34 mV
     - 103.06 mV
     - 0.89
     - −0.24 steps
     - 0.37 steps
     - 0.1%
     - 7
     - −1.21 steps
   * - ss
     - 102.56 mV
     - 104.46 mV
     - 0.62
     - −0.05 steps
     - 0.28 steps
     - 0.1%
     - 20
     - −1.20 steps
   * - ff
     - 68.69 mV
     - 67.92 mV
     - 0.25
     - −0.32 steps
     - 0.39 steps
     - 0.0%
     - 17
     - −1.23 steps

A draw is refused where one miss falls two codes inside the edge and the next code is clean, 0.35% to 1% of the draws. A real scan with such counts fails the bench rather than read a wrong edge.

tests/logic/test_scan.py draws scans from the model's statistical eye on a case made by hand (tests/cases/scan/receiver.json), at two noise levels and five threshold steps that move the edge across one code, and holds each edge's mean error within 0.2 codes and its rms error within 0.35 codes of the code where the model's pooled rate crosses 1e-5. The exponential fit fails all ten of those cases. The test also holds the recorded ss counts (tests/cases/scan/ss_counts.txt) within 0.3 codes of 17.07 a side.
