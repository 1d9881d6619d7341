Threshold and trim steps of the model at the slicer input
=========================================================

Cause
-----

The block simulations took the threshold and trim steps as ``refp - refn`` per code of ``slicer_ref``. The StrongARM's reference pair shares its tail with the input pair, so only part of ``refp - refn`` reaches the input, and that part falls as the reference steers the tail. With the summer's 137 Ω loads the ``threshold`` bench found 0.86 to 0.90 of it at the input, and the model's steps were about 10% high (3.35 against 3.04 mV at ss).

Fix
---

``kalvex/blocks.py`` finds the input differential at which the error slicer flips at threshold codes +63 and −63 and at trim codes +31 and −31, in the deck and with the flip search of the ``slicer`` and ``threshold`` benches. The slicer is driven through the summer's own output common mode and resistance, and loaded as the error slicer of the lane. Each step is the span of the two decision points over the codes between them, and keeps its sign. Every flip is taken after a zero, so the latch's hysteresis drops out. The parameters also carry the share of ``refp - refn`` that reached the input (``threshold_ratio``, ``trim_ratio``). The four flips take 33 to 38 decisions, about 17 CPU seconds at ss and 21 at tt, source run included.

The figures below are from ``signoff sim`` runs of the ``budget`` bench at each corner and of the ``threshold`` bench at ss, with the summer's 137 Ω loads and 390 Ω degeneration.

======  ==================  ===============  ================  ================
Corner  Threshold step      ``threshold``    Trim step         Share of
        (block simulation)  bench step       (block            ``refp - refn``
                                             simulation)       (threshold, trim)
======  ==================  ===============  ================  ================
ss      3.0346 mV           3.0347 mV        2.0212 mV         0.910, 0.903
tt      3.0475 mV           not run          2.0337 mV         0.905, 0.904
ff      3.0780 mV           not run          2.0397 mV         0.879, 0.873
======  ==================  ===============  ================  ================

The share depends on the summer's output common mode against the reference pair's. A first repair of the threshold range lowered the summer's loads to 90 Ω, which raised that common mode from 530 to 576 mV at ss. The share then fell to 0.77 (0.73 at ff) and the step at the slicer input to 2.55 mV at every corner, below the specification's 2.7 mV. With the driver's common mode held at 530 mV the step was 3.03 mV again. The summer keeps its 137 Ω loads for this reason (note "Summer gain against the threshold range").
