clk_buf settling and drive
==========================

Cause
-----

The lane holds both clock inputs at 0.2 V through the operating point, while each receiver input rests at its trip point. Once the clock runs, the coupling capacitor must take up the 0.15 V between the clock's mean and its resting level, and it charges through the whole feedback resistor. With 50 kΩ and 50 fF this is 2.5 ns at tt and 3.6 ns at ss, so the delay of ``ck0`` kept growing well into the lane's compared bits.

The drivers made the drift worse. They had 36 fins each, sized for 45 fF, but ``ck0`` carries its 100 µm route both inside the cell and at the lane level as well as the gate load. At ss ``ck0`` reached only 0.633 V of 0.665 V, with a 41 ps rise and a 31 ps fall, and with doubled wire loads it peaked at 0.522 V. Edges that slow and that unequal turn a small shift of the receiver bias into a large shift of delay, and they shorten the high time of both phases. The 5-against-4-fin second stage, which sets the rest state, added its own skew, because one of its edges into stage 3 is faster than the other. In hand runs of the deck's circuit at ss with doubled wire loads, with the drivers below and 24-fin nfets in stage 3, ``ck0`` was high 54.3% of the period and ``ck180`` 47.9% with the old second stage, and 53.0% and 50.9% with 9 against 8 fins.

Fix
---

The cell was changed as follows.

========================  ==================  ==================
Device                    Before              After
========================  ==================  ==================
C1, C2                    50 fF               10 fF
R1, R2                    50 kΩ               20 kΩ
N2pp, N2nn                5 fins              9 fins
N2pn, N2np                4 fins              8 fins
N3pp, N3np                12 fins             24 fins
N3pn, N3nn                12 fins             20 fins
N4pp, N4np                36 fins             96 fins
N4pn, N4nn                36 fins             72 fins
========================  ==================  ==================

The receivers' time constant is now about 0.2 ns at tt and 0.3 ns at ss, and 10 fF is still several times the receiver's gate. The second stage keeps one fin of imbalance, which is enough for the rest state. At the operating point ``cp`` rests at 0.55 V (ss) to 0.62 V (ff) and ``cn`` at 0.08 V to 0.09 V, so ``ck0`` still rests at vdd and ``ck180`` at 0 at every corner and both wirescales. The weaker nfets of stages 3 and 4 match the rise and fall of ``ck0``, 28.1 ps and 27.7 ps (20 to 80%) at ss with doubled wire loads.

The figures below are from the design deck benches/blocks/clk_buf.sp, which starts from the operating point with both clock inputs low, as the lane does, and carries the lane's route capacitance on ``ck0`` and ``ck180``. It was run at each corner and wirescale (``kalvex.handsim`` with ``--corner`` and ``--wirescale``) on the cell before and after the change. The delay runs from the rising zero crossing of ``ckinp`` less ``ckinn`` to the next rising edge of ``ck0``, at the first such crossing after the time given. Duty cycles and the ``ck180`` spacing are read after 7 ns. The deck measures no rise time before the change at ss with doubled wire loads, because ``ck0`` never reached 80% of the supply.

.. list-table:: Before
   :header-rows: 1

   * - Corner, wirescale
     - Delay at 0.5 ns
     - 1 ns
     - 2 ns
     - 3.6 ns
     - 7 ns
     - ``ck0`` high
     - ``ck180`` high
     - ``ck180`` after ``ck0``
   * - tt, 1
     - 37.9 ps
     - 39.3 ps
     - 40.6 ps
     - 41.4 ps
     - 41.8 ps
     - 50.3%
     - 47.9%
     - 80.2 ps
   * - tt, 2
     - 48.4 ps
     - 50.9 ps
     - 52.7 ps
     - 53.7 ps
     - 54.2 ps
     - 48.6%
     - 45.6%
     - 81.2 ps
   * - ss, 1
     - 51.2 ps
     - 54.4 ps
     - 56.5 ps
     - 57.8 ps
     - 58.8 ps
     - 48.4%
     - 45.0%
     - 81.1 ps
   * - ss, 2
     - 47.8 ps
     - 60.5 ps
     - 68.8 ps
     - 73.0 ps
     - 75.3 ps
     - 42.2%
     - 34.8%
     - 85.0 ps
   * - ff, 1
     - 28.1 ps
     - 29.5 ps
     - 30.5 ps
     - 31.0 ps
     - 31.1 ps
     - 50.8%
     - 48.9%
     - 80.0 ps
   * - ff, 2
     - 35.9 ps
     - 37.2 ps
     - 38.3 ps
     - 38.7 ps
     - 38.8 ps
     - 50.4%
     - 48.3%
     - 80.2 ps

.. list-table:: After
   :header-rows: 1

   * - Corner, wirescale
     - Delay at 0.5 ns
     - 1 ns
     - 2 ns
     - 3.6 ns
     - 7 ns
     - ``ck0`` high
     - ``ck180`` high
     - ``ck180`` after ``ck0``
   * - tt, 1
     - 30.1 ps
     - 30.2 ps
     - 30.2 ps
     - 30.2 ps
     - 30.2 ps
     - 51.2%
     - 49.9%
     - 80.3 ps
   * - tt, 2
     - 36.3 ps
     - 36.3 ps
     - 36.3 ps
     - 36.3 ps
     - 36.3 ps
     - 51.6%
     - 50.2%
     - 80.4 ps
   * - ss, 1
     - 43.5 ps
     - 43.6 ps
     - 43.7 ps
     - 43.7 ps
     - 43.7 ps
     - 51.5%
     - 49.7%
     - 80.5 ps
   * - ss, 2
     - 53.7 ps
     - 53.8 ps
     - 53.9 ps
     - 53.9 ps
     - 53.9 ps
     - 51.8%
     - 49.7%
     - 80.9 ps
   * - ff, 1
     - 19.9 ps
     - 19.9 ps
     - 19.9 ps
     - 19.9 ps
     - 19.9 ps
     - 51.1%
     - 50.0%
     - 80.1 ps
   * - ff, 2
     - 23.6 ps
     - 23.6 ps
     - 23.6 ps
     - 23.6 ps
     - 23.6 ps
     - 51.4%
     - 50.3%
     - 80.2 ps

The supply current of the cell in the deck rose from 0.59 mA to 0.72 mA at tt and from 0.73 mA to 1.11 mA at ss with doubled wire loads, where the old drivers never swung ``ck0`` fully. In the lane the cell takes 0.044 pJ/bit at tt, against 0.037 pJ/bit before.

In the ``lane`` runs (``signoff sim`` of the lane bench at tt and ss, and at ss with ``--at wirescale=2``), the edges of ``ck0`` after 2 ns agree within 0.03 ps, ``ck0`` is high 51.3% (tt), 51.6% (ss) and 52.0% (ss, doubled wire loads) of the period, and ``ck180`` follows ``ck0`` by 80.3, 80.5 and 80.9 ps.

Lane
----

The lane bench placed ``ck0`` from a clock run that read the first rising edge of ``ck0`` after 0.8 ns, while the old cell was still drifting. It now reads the arrival from a clock run that stops at 2.72 ns, as the mean of the four rising edges after the idle time, and fails when those edges spread by more than 1 ps. It prints the spread as ``ck0_arrival_spread_ps``. The longer clock run takes about a minute more a corner (54 to 87 s against 21 s of wall time). The bench also takes its wirescale from ``SIGNOFF_WIRESCALE``. Its decks used to set ``.param wirescale=1.0`` after the header of signoff, and ngspice keeps the last value, so a ``lane`` run with ``--at wirescale=2`` ran at 1.

The runs below are ``signoff sim`` of the lane bench on the mended cell at each corner, and at ss with ``--at wirescale=2``. The edges were read from each run's eye.npz against the instants that the bench aimed at, and against the centre between the mean zero crossings of the summer output on either side of each edge (positive when the edge is late). The earlier figures are from ``lane`` runs of the same sources before the change, and at ss with doubled wire loads from the ``wireload`` run tabled in Lane at doubled wire loads.

=============================  ==========  ==========  ==========  ==========
Figure                         tt          ss          ss, ws 2    ff
=============================  ==========  ==========  ==========  ==========
errors in 254 bits             0           0           0           0
errors before                  0           0           122         0
lane eye                       223.16 mV   166.69 mV   163.86 mV   219.96 mV
lane eye before                231.74 mV   177.73 mV   87.47 mV    242.45 mV
model eye                      267.85 mV   197.53 mV   190.05 mV   255.96 mV
``model_error_pct``            20.02       18.51       15.99       16.37
``model_error_pct`` before     14.59       8.24        98.08       5.60
even edges after the aim       0.2 ps      0.2 ps      0.1 ps      0.4 ps
odd edges after the aim        0.5 ps      0.7 ps      1.0 ps      0.6 ps
even edge against eye centre   −5.5 ps     −12.0 ps    −17.0 ps    −9.9 ps
odd edge against eye centre    −5.1 ps     −11.5 ps    −16.0 ps    −9.7 ps
``ck0`` high                   51.3%       51.6%       52.0%       51.0%
``ck180`` rise after ``ck0``   80.3 ps     80.5 ps     80.9 ps     80.2 ps
=============================  ==========  ==========  ==========  ==========

The lane now samples within 1 ps of where it aims, and with doubled wire loads it keeps almost the eye that it has at wirescale 1, with a latency of 23 bits as at wirescale 1, and 4 edges of ``ck0`` from the release of ``rstb`` to the first ``ckdiv`` edge (3 at wirescale 1). The model's best phase lies 5 to 17 ps ahead of the lane's eye centre, however. The old drift moved the lane's edges toward that centre, so sampling where the model aims costs the lane 8.6 to 22.5 mV of eye at wirescale 1, and the model error at tt, 20.02%, is above the specification's 20%. The cell is not the cause. A ``lane`` run at tt with the old cell and the new clock run gave an eye of 221.16 mV, a model eye of 265.56 mV and 20.07%, with the edges 6.7 to 7.0 ps ahead of the eye centre. The model's phase must be made to agree with the lane's eye centre next.
