Receiver view sampling both halves at one phase
===============================================

Cause
-----

The margin scan runs on the decisions of the model's receiver view, and its eye must match the model's statistical eye at 1e-5. The receiver view sampled the odd half with the cursors of the even-half phase and applied no jitter, while the statistical eye takes the worse half and 1 ps rms of jitter. The odd half is sampled at the phase plus the ck0 to ck180 spacing less one UI, which is 3.9 ps later than the even half at ss (spacing 83.9 ps). With the cells of that run the ``scan`` bench read 262.7 mV against the model's 243.8 mV at ss, 6.24 threshold steps apart against the specification's two (``signoff sim build/logic/kalvex.toml scan --corner ss``). It gave 0.02 steps at tt and 1.61 at ff, where the spacing is within 1 ps of a UI.

Fix
---

The parameters that ``kalvex/blocks.py`` writes now hold the cursors and the pulse slopes of each half at its own phase. The receiver view takes the odd half's cursors for the bits of the odd (ck180) half and moves every sample by a Gaussian timing error of ``jitter_rms`` along the slopes of its half, drawn from the receiver's own seeded generator after the noise. A parameter file without these keys gives exactly the decisions that it gave before, with the same noise sequence for a seed.

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - ``cursors_odd``
     - cursors of each CTLE code at the odd half's phase, in the layout of ``cursors``
   * - ``slopes``
     - slope of the pulse response at each even-half cursor (V/s)
   * - ``slopes_odd``
     - slope at each odd-half cursor (V/s)

The ``scan`` bench now prints how both eyes are taken. The scan counts misses (an error decision that differs from its data decision) over 100000 bits of both halves a step, with the taps frozen at the trained codes, and adds the last clean code of each sign. The model's eye is taken at 1e-5 with the same CTLE code, tap codes and phases, the worse half at each threshold, and the same noise and jitter.

The receiver view now reproduces the statistical eye. Run directly on the parameters of the first ss and tt runs below and of the ff run, at 1e6 bits a code, its miss rate at the codes next to each edge agreed with the mean of the model's two halves within the counting error. At ss it was 1.6e-5 against 1.35e-5 at code 38 and 1.1e-5 against 1.5e-5 at code −38.

Last clean code
---------------

The scan reads each side as its last clean code, so it lies below the model's eye by the fraction of a code at each edge, and by a further code wherever a miss falls inside the edge by chance. A code where the model expects 0.7 misses in 100000 bits is clean only half the time. The results of ``signoff sim build/model2/kalvex.toml scan --corner CORNER`` were as follows. Every run used the ``clk_buf`` netlist written at 22:33, ``strongarm`` of 22:32 and ``slicer_ref`` of 22:21, and the ``summer`` netlist of the time given.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``summer``
     - Scanned eye
     - Model eye at 1e-5
     - Difference
     - Chance of more than two steps
   * - ss
     - 22:08
     - 74 codes (248.1 mV)
     - 74.96 codes (251.4 mV)
     - 0.96 steps
     - 0.12
   * - tt
     - 22:08
     - 107 codes (360.8 mV)
     - 109.69 codes (369.9 mV)
     - 2.69 steps
     - 0.23
   * - ss
     - 22:49
     - 74 codes (248.2 mV)
     - 76.19 codes (255.5 mV)
     - 2.19 steps
     - 0.42
   * - tt
     - 22:49
     - 109 codes (367.5 mV)
     - 110.24 codes (371.7 mV)
     - 1.24 steps
     - 0.33
   * - ff
     - 22:49
     - 110 codes (385.4 mV)
     - 112.31 codes (393.5 mV)
     - 2.31 steps
     - 0.24

The chance in the last column is taken from the model's own miss rate at each code, with every code clean with the probability exp(−100000·p). In the first tt run the two edges lay 0.82 and 0.83 codes above the last codes that could be clean, so even the most likely reading was 1.69 steps short, and one early miss at code −54 (0.17 expected misses) made the 2.69 steps. At ff both sides missed at code 56, where 0.56 and 0.71 misses were expected. The parameters of these two runs, run through the scan case with receiver seeds 1 and 2 (the bench uses seed 7), gave 108 and 109 codes at tt (1.69 and 0.69 steps) and 112 and 110 codes at ff (0.31 and 2.31 steps).

Nothing in the model is left to change for this row. The bias comes from reading each side at its last clean code, which the scan's figure uses as it stands. Read at the last clean code plus half a code on each side, the same runs would exceed two steps with a chance of 0.02 to 0.13.
