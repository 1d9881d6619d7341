Model eye grid
==============

Cause
-----

The statistical eye was built on a voltage grid whose step is a third of the noise (a third of 1 mV where the noise is less). Each residual cursor's two points, +r and −r, were split between their two nearest bins in proportion to their distance, which keeps the mean of each cursor but adds a variance of f(1 − f) bins squared, where f is the fraction of a bin by which the point misses the grid. Over the 37 residual cursors that the trained taps leave at ss this added 62% of the variance of 1.5 mV of noise and 53% of that of the corner's simulated 2.42 mV, so the eye read as if the noise were a quarter higher, and it converged only slowly as the grid was refined (review finding G2). On the budget bench's cursors at ss, with 1.5 mV of noise, the eye at 1e-5 was 102.56, 104.25 and 104.50 mV on grids of a third, a ninth and a thirtieth of the noise, and the eye at 1e-12 was 87.40, 90.84 and 91.31 mV. With the corner's simulated 2.42 mV the eye at 1e-12 was 75.35, 80.70 and 81.65 mV. Against an enumeration of every pattern of the 14 largest residual cursors with 1.5 mV of noise, the split grid's tail was 2.5 times too high at 1e-5 and 47 times at 1e-12.

Fix
---

``isi_pdf`` takes the noise and forms the density in its transform. At the grid's frequencies the transform is the product of each cursor's exact two-point transform cos(ωr), the noise's exp(−(ωσ)²/2) and the bin's sinc, so no point is moved onto the grid, and each bin holds the probability of its whole width. One inverse transform gives the density, so the separate convolution with the noise is gone. The product rings where the noise's transform has not fallen below 1e-16 by the grid's highest frequency, which takes noise of about 2.7 bins. On the grid of a third of the noise that every bench uses, the noise's transform there is 5e-20, and the wander only widens the noise. With less noise (below about 0.91 mV, where the grid stays at a third of 1 mV, as in tests of a noise-free eye) the model keeps the old split and the convolution.

The density's only negative values come from rounding, at most 1.5e-17 a bin against a peak of 0.044 on the ss cursors, and are clipped at zero as before. The cumulative tails at the bin edges, which ``ber`` interpolates in their logarithm, agree with the enumeration of the 14 largest cursors within 1.4e-4 of their value at 1e-12 and 0.9% at 1e-14. On the grid of a third of the noise the eye at 1e-5 and at 1e-12 is within 0.012 mV of the same eye on grids three and ten times finer, at both noise figures. The test ``test_statistical_eye_has_converged_on_its_grid`` holds the eye at 1e-5 and 1e-12 within 0.2 mV of a grid three times finer on these cursors (tests/cases/model/budget_ss_cursors.json), where the split grid missed by 1.7 to 5.4 mV. ``test_isi_pdf_tail_agrees_with_every_pattern`` holds the tail against the enumeration.

.. list-table::
   :header-rows: 1

   * - Eye on the ss cursors (mV)
     - grid noise/3
     - noise/9
     - noise/30
   * - 1e-5, 1.5 mV, split
     - 102.556
     - 104.245
     - 104.497
   * - 1e-5, 1.5 mV, exact transform
     - 104.528
     - 104.521
     - 104.521
   * - 1e-12, 1.5 mV, split
     - 87.401
     - 90.838
     - 91.310
   * - 1e-12, 1.5 mV, exact transform
     - 91.363
     - 91.358
     - 91.358
   * - 1e-12, 2.421 mV, split
     - 75.350
     - 80.700
     - 81.653
   * - 1e-12, 2.421 mV, exact transform
     - 81.752
     - 81.745
     - 81.744

These are the worse half's eye, before the slicer's sensitivity and the wander, from the cursors of the budget bench at ss on branch modelgrid (commit 26685a8, run folder build/modelgrid_budget_ss).

Figures
-------

The model still picks CTLE codes 4, 5 and 4 at tt, ss and ff at the same sampling phases (635.5, 654.0 and 628.5 ps), so the trained codes and every lane figure stay as they were. The margins rise by the noise that the split had added.

.. list-table::
   :header-rows: 1

   * - Budget figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - vertical margin (mV)
     - 73.83
     - 77.98
     - 76.49
     - 80.44
     - 42.57
     - 47.88
   * - timing margin (UI)
     - 0.634
     - 0.648
     - 0.599
     - 0.613
     - 0.605
     - 0.634
   * - wander (mV)
     - 0.042
     - 0.046
     - 0.024
     - 0.028
     - 0.057
     - 0.070
   * - vertical margin, simulated noise (mV)
     - 62.08
     - 69.57
     - 64.45
     - 70.84
     - 28.99
     - 37.48
   * - timing margin, simulated jitter (UI)
     - 0.587
     - 0.618
     - 0.549
     - 0.577
     - 0.519
     - 0.576

The figures before are those of the CI run of 8fb52d5, which ``signoff sim signoff/kalvex.toml budget --corner C -j 1`` on commit 141f5fe gave again at tt and ss. The figures after are from the same command on commit 26685a8 at each corner (run folders build/modelgrid_budget_tt, _ss and _ff).

The lane bench at tt, ss and ff on commit 26685a8 (``signoff sim signoff/kalvex.toml lane --corner C -j 1``, run folders build/modelgrid_lane_tt, _ss and _ff) gave every figure of the CI run of 8fb52d5 again, among them the model's error of 2.19, 0.89 and 0.18% and the cursor gap of 1.35, 1.56 and 0.32 mV, because the model's eye against the lane's is the noiseless eye on the same bits and the code and phase did not move.

The margin scan compares its scanned eye with the model's eye at 1e-5, which rose by about 2 mV, so ``scan_agreement`` moved while the scanned heights stayed as they were (``signoff sim signoff/kalvex.toml scan --corner C -j 1`` on commit 26685a8, run folders build/modelgrid_scan_tt, _ss and _ff).

.. list-table::
   :header-rows: 1

   * - Scan
     - tt
     - ss
     - ff
   * - model's eye at 1e-5 (mV)
     - 102.53
     - 104.53
     - 71.06
   * - scanned, fitted edges (mV)
     - 99.35
     - 94.77
     - 68.56
   * - scanned, last clean codes (mV)
     - 98.17
     - 104.11
     - 64.97
   * - ``error_steps`` before, CI run of 8fb52d5
     - 0.32
     - 2.54
     - 0.04
   * - ``error_steps`` after
     - 1.04
     - 3.19
     - 0.81

The row was already missed at ss, where the scan's edge fit reads the eye low (review finding G1), and it is still met at tt and ff. At 16 Gb/s (``signoff sim signoff/kalvex.toml lane16 --corner tt -j 1`` on commit 26685a8, run folder build/modelgrid_lane16_tt) the model now picks CTLE code 5 instead of 7, the logic trains tap 2 to -14 instead of -18, and the lane makes no error with an eye of 100.31 mV (99.6 mV in the CI run) and the model's eye 2.01% from it (2.39%).

With every wire load doubled at ss (``signoff sim signoff/kalvex.toml wireload --corner ss -j 1`` on commit 26685a8, run folder build/modelgrid_wireload_ss) the vertical margin is 74.03 mV (70.25 mV in the CI run of 8fb52d5), the timing margin 0.611 UI (0.596), with the simulated noise and jitter 64.98 mV (58.98) and 0.573 UI (0.540), and the wander 0.030 mV (0.026). The lane's figures there stayed as they were, with the model 1.28% from the lane's eye of 110.53 mV.

The exact transform takes one cosine a cursor where the split took two, and no separate convolution. On the parameters of the ss run, ``parameters`` (the code and phase search) fell from 2.52 to 1.33 CPU seconds and ``margins`` from 3.20 to 1.95. The budget bench at ss, run before and after the change side by side on the same machine (commit 141f5fe from a copy of the tree, and commit 26685a8), took 174.9 and 172.4 CPU seconds (user and system of ``signoff sim``).
