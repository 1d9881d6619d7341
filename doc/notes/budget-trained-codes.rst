Budget tap codes and a tap fed back the wrong way
================================================

Cause
-----

The ``budget`` bench took its tap codes as the measured post-cursors over the signed tap steps, rounded and clipped to 0 to 63. With tap 1 fed back the wrong way its measured step is negative, so the estimate clips to code 0 and the budget shows only the uncancelled first post-cursor. The logic does not do that. With a negative step the residual first post-cursor h1 − w1 only grows as the code rises, so its correlation with the previous decision never changes sign and sign-sign LMS raises tap 1 to full scale. 63 steps of the wrong sign are then added to h1. The budget's ``vertical_margin`` missed that loss.

Fix
---

``benches/budget.py`` now trains the codes as the ``lane`` bench does. ``kalvex.blocks.simulate`` gives the parameters at the corner, and ``kalvex.training.train`` runs the bring-up of the logic in Verilator on the model's slicer decisions. ``kalvex.model.margins`` then holds the taps at the trained codes, each weight with its measured sign. The bench prints the trained codes, the data level, the trims and the clipped estimate beside them. Training adds about 25 s to the run.

The fault was tried by hand on copies of the parameters that the ``budget`` runs wrote (``signoff sim build/lead/kalvex.toml budget --corner ss``, and tt), with the sign of tap 1's step flipped and nothing else changed. Each copy was trained by ``kalvex.training.train`` and judged by ``kalvex.model.margins``.

======  ====================  ================  ===============  =====================  =============
Corner  Tap 1 step            Trained tap 1, 2  Vertical margin  Margin, clipped codes  Timing margin
======  ====================  ================  ===============  =====================  =============
ss      1.2704 mV (measured)  16, 0             136.11 mV        131.04 mV (tap 1 18)   0.609 UI
ss      −1.2704 mV            63, 63            −10.00 mV        96.82 mV (tap 1 0)     0 UI
tt      1.3026 mV (measured)  2, 0              213.81 mV        215.00 mV (tap 1 1)    0.728 UI
tt      −1.3026 mV            63, 13            31.28 mV         212.34 mV (tap 1 0)    0.417 UI
======  ====================  ================  ===============  =====================  =============

Tap 1 ran to code 63 and stayed there. At ss the eye at 1e-12 closes, so ``vertical_margin`` falls below the specification's 15 mV and ``timing_margin`` below 0.2 UI, while the clipped estimate would have passed both.
