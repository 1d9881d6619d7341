Tap-1 loop timing
=================

The lane samples at half rate. The even half samples on the rising edge of ``ck0`` and the odd half on the rising edge of ``ck180``, half a period (one UI, 80 ps) later. The even data slicer's decision drives tap 1 of the odd summer and the odd decision that of the even summer, so the tap must settle at the other summer before the other half samples. The loop runs from the sampling edge through the StrongARM's latch, its SR latch and output drivers and the route between the halves to the tap 1 pair of the other summer, whose output must reach 90% of its step.

Budget
------

The architecture's Timing section gives the loop one UI at ss with 15 mV of overdrive: 35 ps from the sampling edge to the StrongARM's decision, 10 ps for the SR latch, 20 ps for the tap switch and the summer's settling to 90%, 5 ps of wire and 10 ps of margin. The slicer takes about 50 ps from the clock to both outputs at ss with the lane's loads, so the plan carries 50 ps for the slicer as a whole. That leaves 20 ps for the tap switch, the wire and the summer's settling together, against 25 ps in the architecture, and keeps the 10 ps margin. The bench's settling figure includes the routes, so the wire is not measured apart.

The measured figures are the pieces of the worst tap 1 step of the ``dfe`` bench with ``ckinn`` 3 ps late, from ``signoff sim`` of ``dfe`` at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Part of the loop
     - Architecture
     - Plan
     - tt
     - ss
     - ff
   * - Sampling edge to the StrongARM's decision (latch split)
     - 35 ps
     -
     - 24.68 ps
     - 34.11 ps
     - 19.38 ps
   * - Decision to both slicer outputs (SR latch and drivers)
     - 10 ps
     -
     - 11.18 ps
     - 15.78 ps
     - 7.92 ps
   * - Sampling edge to both slicer outputs
     - 45 ps
     - 50 ps
     - 35.86 ps
     - 49.89 ps
     - 27.30 ps
   * - Tap switch, wire and summer settling to 90%
     - 25 ps
     - 20 ps
     - 4.70 ps
     - 7.40 ps
     - 3.33 ps
   * - Sampling edge to 90% at the other summer
     - 70 ps
     - 70 ps
     - 40.56 ps
     - 57.29 ps
     - 30.63 ps
   * - The same in UI (locked row ``tap1_loop``, at most 1 UI)
     - 0.875 UI
     - 0.875 UI
     - 0.507 UI
     - 0.716 UI
     - 0.383 UI

The slicer's decision meets the architecture's 35 ps at ss, and its SR latch and output drivers take 15.8 ps against 10 ps. The drivers were doubled for doubled wire loads (note "StrongARM output drivers at doubled wire loads"), and their gates load the SR latch. The tap settles in 7.4 ps at ss, well inside its share, so the loop closes with 22.7 ps to spare against one UI.

The StrongARM design deck (benches/blocks/strongarm.sp) drives the slicer alone with a 15 ps clock edge through 100 Ω, 15 mV at its input and the lane's loads on ``qp`` and ``qn`` (the route between the halves, tap 1 of the other summer, tap 2 of its own and a demux flop). At ss it gives the following.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Input common mode
     - 0.45 V
     - 0.50 V
     - 0.55 V
     - 0.60 V
   * - Clock to latch split, 15 mV
     - 33.84 ps
     - 32.59 ps
     - 32.17 ps
     - 32.36 ps
   * - Clock to both outputs, 15 mV
     - 49.08 ps
     - 47.98 ps
     - 47.51 ps
     - 47.53 ps

The deck's figures are up to 1.9 ps below the ``dfe`` bench's. The deck's clock is an ideal edge and the bench's comes from ``clk_buf``, and the difference was not traced further.

Slack to the other half's edge
------------------------------

The other half samples on the ``ck180`` rise that follows the sampling ``ck0`` rise, and that edge comes 80 ps later only on an ideal bench clock. The ``dfe`` bench runs the loop twice, with ``ckinn`` 3 ps late and then 3 ps early, both at two thirds of the swing of ``ckinp``. At each tap 1 step it prints the time from the step's 90% settling at the other summer to that ``ck180`` rise, and the own row ``tap1_loop_slack`` holds the worse of both runs at 0 ps or more at tt, ss and ff. The second run starts from the first run's input setting and stops after five steps instead of six.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - ss, wirescale 2
   * - ``ck180`` rise after ``ck0`` rise, ``ckinn`` late
     - 80.25 ps
     - 79.88 ps
     - 80.03 ps
     - 79.27 ps
   * - ``ck180`` rise after ``ck0`` rise, ``ckinn`` early
     - 79.13 ps
     - 78.12 ps
     - 79.86 ps
     - 76.61 ps
   * - Loop, ``ckinn`` early
     - 40.56 ps
     - 57.27 ps
     - 30.60 ps
     - 70.67 ps
   * - Slack, ``ckinn`` late
     - 39.71 ps
     - 22.60 ps
     - 49.42 ps
     - 8.56 ps
   * - Slack, ``ckinn`` early (``tap1_loop_slack``)
     - 38.59 ps
     - 20.87 ps
     - 49.27 ps
     - 5.94 ps

The spacing is the least over the tap 1 steps, and the slack the least. With ``ckinn`` early, ``ck180`` follows ``ck0`` by 78.12 ps at ss, 1.9 ps short of half the period, as in the ``clk_buf`` design deck (78.20 ps, note "clk_buf phase spacing on an imperfect clock"), and the loop itself moves by under 0.1 ps. The tap therefore settles 20.9 ps before the odd half samples at ss, more than the plan's 10 ps margin. With every wire load doubled the slicer takes 58.6 ps to both outputs (37.66 ps to the latch split and 20.95 ps through the SR latch), the tap settles in 12.1 ps, the loop takes 70.7 ps (0.884 UI), and ``ck180`` comes 3.4 ps short of half the period, so 5.9 ps are left. Doubled loads stand in for a layout, and no row holds them in the ``dfe`` bench.

Runs
----

Every ``dfe`` figure is from ``signoff sim signoff/kalvex.toml dfe --corner CORNER -j 1`` on the deck of commit a765023 (branch looptiming), at tt, ss and ff, and at ss with ``--at wirescale=2``. The StrongARM figures are from ``make sim DECK=benches/blocks/strongarm.sp CORNER=ss`` on the cells of commit 141f5fe, which a765023 does not change. The late run of the bench gives the same figures to the last digit as the bench before the early run was added (``signoff sim`` of that deck at tt, ss and ff).

The second run costs CPU time. With one other simulation beside each run on the shared machine (the runs before and after at tt and at ff beside each other), the bench took 264.3, 163.8 and 281.5 CPU seconds at tt, ss and ff before it and 334.6, 232.4 and 351.0 s with it, about 208 s more over the three corners of CI. The late run at tt and ff reruns once on the secant of its own samples, and the early run needs no rerun because it starts from that setting. A second deck would repeat the two calibration transients and the operating points.
