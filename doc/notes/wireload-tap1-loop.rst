First-tap loop at doubled wire loads
====================================

Cause
-----

The ``dfe`` bench gave no figure at ss with every wire load doubled. In the ``make wireload`` run, ``signoff sim`` of the bench at ss with ``--at wirescale=2`` ended with ``measure tlow when(WHEN) : out of interval``, and ngspice's errors voided the run. The bench takes its sampling edges from the fourth rising edge of ``ck0`` on, and its first two transients stopped at 1.0 ns. At doubled loads ``ck0`` starts toggling 321 ps later after the operating point, because the receivers of ``clk_buf`` start from their DC rest (see clk_buf operating point), so only two rising edges fell inside 1.0 ns. A copy of the bench's ss deck run by hand for 6 ns put the first rising edge of ``ck0`` at 470.2 ps at wirescale 1 and 791.2 ps at wirescale 2, and the fourth at 963.9 ps and 1288.3 ps.

With its transients stopping at 1.6, 1.6 and 3.6 ns, the bench measures the loop at both scales, and at doubled loads the loop does not close within one UI. Each piece below is that of the worst step. The figures at wirescale 1 are from the ``make wireload`` run at ss, those at wirescale 2 from ``signoff sim`` of the bench with the longer transients at ss with ``--at wirescale=2``. The two versions of the bench gave the same loop to the last digit at wirescale 1 on the netlists before the static flops (0.816125 UI).

=========================  ============  ============
Figure at ss               wirescale 1   wirescale 2
=========================  ============  ============
clock to latch split       37.4 ps       44.1 ps
latch split to outputs     17.8 ps       27.0 ps
outputs to 90% settling    9.9 ps        17.1 ps
tap1_loop_ps               65.1 ps       88.2 ps
tap1_loop_ui               0.814         1.103
=========================  ============  ============

At doubled loads the first two steps came before the slicer outputs had started to follow their latches, so they moved the odd summer by less than 0.21 mV. Both were shorter than the worst step and did not set the figure.

Fix
---

The bench's transients now stop at 1.6, 1.6 and 3.6 ns, as in the copy above, so its edges fall after ``clk_buf`` has started at either scale. ``--at wirescale=2`` takes effect although the deck sets ``wirescale`` to 1, because signoff writes the corner's parameters again after the deck (the fourth edge of ``ck0`` is at 1288.3 ps in such a run).

The slicer's output drivers were doubled (see StrongARM output drivers at doubled wire loads). At ss with doubled loads the loop is now 79.1 ps (0.99 UI), from 47.4 ps to the latch split, 19.9 ps to the outputs and 11.9 ps of tap settling, and 62.1 ps (0.78 UI) at wirescale 1. The worst step at doubled loads is the first full one, while ``ck0`` is still settling after the operating point, and the later steps take 73.2 to 75.3 ps. The loop closes within one UI at doubled loads but short of a 0.1 UI margin.

With the ``clk_buf`` that settles within 0.5 ns as well (note "clk_buf settling and drive"), the ``make wireload`` run at ss gave 71.2 ps (0.891 UI) at doubled loads and 57.5 ps (0.719 UI) at wirescale 1 (doc/wireload.md).
