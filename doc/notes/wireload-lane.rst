Lane at doubled wire loads
==========================

Cause
-----

With every wire load doubled, the transistor lane at ss makes 122 errors in 254 compared bits, although the eye at its summer outputs stays open (87.47 mV on the odd half, 136.19 mV on the even half, against 177.73 mV at wirescale 1). The model's eye on the same bits and codes, 173.25 mV, is 98.08% above the lane's, against the specification's 20%. The figures are from the ``lane`` run at wirescale 1 and the ``wireload`` run of ``make wireload`` at ss, as tabled in Doubled wire loads at ss.

=============================  ============  ============
Lane figure at ss              wirescale 1   wirescale 2
=============================  ============  ============
errors in 254 bits             0             122
``latency_bits``               23            1
``rstb_to_ckdiv_ps``           571.8         1010.1
``ck0_edges_to_ckdiv``         4             6
``ck0_duty_pct``               47.12         38.51
``ck180_after_ck0_ps``         81.44         86.85
model ``clock_spacing_ps``     83.94         91.02
=============================  ============  ============

The errors arise after the slicers, because the summer outputs are still decided the right way, and the error words stay with their data words (no misplaced error bit). The demux words align at 1 bit of latency instead of 23, and the divider takes 6 edges of ``ck0`` from the release of ``rstb`` to its first ``ckdiv`` edge. Which flop of the divider or the demux misses its capture was not found in these runs. The word capture depends on the ``ck4`` buffer delay (see clk_div word clock race), whose route doubles here.

The eye shrinks for a second reason. The lane bench of these runs placed ``ck0`` on the model's best phase from a clock-arrival run that reads the first rising edge of ``ck0`` after 0.8 ns. The delay of ``clk_buf`` is still growing then, because the bias of its self-biased receivers settles with 50 kΩ and 50 fF (3.6 ns at ss), and with the doubled load on ``ck0`` it grows nearly twice as much. A copy of the ``dfe`` bench's ss deck with the netlists of those runs, run by hand for 6 ns, gave this delay from the zero crossing of ``ckinp`` less ``ckinn`` to the rising edge of ``ck0``.

=========================  ============  ============
Rising edge of ``ck0``     wirescale 1   wirescale 2
=========================  ============  ============
first                      40.0 ps      40.7 ps
first after 1.0 ns         55.1 ps      53.6 ps
first after 2.0 ns         58.7 ps      69.0 ps
first after 4.0 ns         60.8 ps      76.9 ps
first after 5.7 ns         61.5 ps      79.3 ps
=========================  ============  ============

The compared bits of the lane run from 3.6 ns to 23.9 ns. Read from each run's eye.npz by hand, the sampling edges over the compared bits fall after the instants that the bench aimed at (the idle time plus the model's phase, in steps of one UI), and against the centre between the mean zero crossings of the summer output on either side of each edge, by the amounts below (positive when the edge is late).

=============================  ============  ============
Sampling edge at ss            wirescale 1   wirescale 2
=============================  ============  ============
even, after the aim            8.5 ps        32.3 ps
odd, after the aim             9.8 ps        38.9 ps
even, against eye centre       −1.3 ps       12.0 ps
odd, against eye centre        0.1 ps        18.7 ps
=============================  ============  ============

The late edges account for much of the loss of eye, and doc/plots/lane_eye_ss.png and doc/plots/lane_eye_ss_wirescale2.png show the crossings moved ahead of the edge. They do not explain the model's figure. The model moved 33 ps later on the same codes gives 17.2 mV, well below the lane's eye, so its phase and the lane's differ by more than the clock drift.

Fix
---

``clk_buf`` now settles within 0.5 ns and swings ``ck0`` fully at doubled loads, with ``ck0`` high 52.0% of the period at ss (note "clk_buf settling and drive"). The lane bench reads the arrival of ``ck0`` as the mean of four edges after 2 ns and fails if they spread by more than 1 ps. A ``lane`` run at ss with ``--at wirescale=2`` on the new ``clk_buf`` then made no error in 254 bits, with a latency of 23 bits, an eye of 163.86 mV and the model's eye 15.99% above it (``signoff sim`` of the ``lane`` bench on a private configuration). The model's pulse responses now also carry both summers (note "Pulse responses with one summer on the gain stage"). The rows stand on the pending list until the ``wireload`` bench of a whole run meets them.

The ``make wireload`` run at ss on the same sources then gave no error in 254 bits at doubled loads, an eye of 183.02 mV against 176.57 mV at wirescale 1, and the model's eye 4.86% above the lane's (doc/wireload.md).
