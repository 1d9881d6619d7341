Model pulse window
==================

Cause
-----

The model kept a fixed 28 post-cursors of every pulse response, and the block simulations ran each pulse for 3 ns after it was sent. The tail beyond the window was about 1.5 mV of one sign at tt, which the statistical eye never saw, and that is about 3 mV of eye at 1e-12 (Design review, D12).

Fix
---

``kalvex.model.post_window`` keeps post-cursors until the pulse's tail stays below 0.05 mV at every phase within half a UI of the pulse's peak, which covers the phase search. Every CTLE code keeps the longest window that any code needs, so the cursor tables stay the same size. The window is bounded at 64 post-cursors, and the model stops with an error beyond it, or when the pulse ends before its tail falls below 0.05 mV or before the window at the latest phase that the bathtub reads. The pulse decks of ``kalvex/blocks.py`` now run to 6.5 ns, 6 ns after the pulse is sent, which holds 64 post-cursors at 12.5 Gb/s with the peak and the bathtub's reach.

.. list-table::
   :header-rows: 1

   * - Budget at tt
     - 28 post-cursors
     - window to 0.05 mV
   * - post-cursors kept
     - 28
     - 39
   * - vertical margin (mV)
     - 63.16
     - 62.27
   * - timing margin (UI)
     - 0.619
     - 0.616
   * - wander (mV)
     - 0.048
     - 0.048

The figures with 28 post-cursors are those of the CI run of 44aead9, and those with the window are from ``signoff sim signoff/kalvex.toml budget --corner tt`` with the slicer search of note "Slicer sensitivity search". That run took 217.3 CPU seconds, and the block simulations of the lane bench at tt took 157.1, both with other simulations running on the machine. The first run with the window, on the earlier slicer search and a quieter machine, took 130.4 and 103.2 CPU seconds.
