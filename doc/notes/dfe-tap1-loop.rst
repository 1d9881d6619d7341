First-tap loop with the lane's loads
====================================

The ``dfe`` bench (benches/dfe.sp) measures the first-tap loop with the lane's own loads. Both DFE halves, both demuxes, the divider and ``rx_bias`` are wired as in ``rx_lane``, and the clocks come from ``clk_buf`` driven by the bench clock through 50 Ω per side. Each summer input is driven through 200 Ω per side. The even data slicer decides with 15 mV at its input and alternates two decisions of each sign, so each tap 1 step of the odd summer is seen in both directions. The odd input is held at 150 mV, so the odd slicers always decide one and tap 1 of the even summer stays still. Tap 1 is at full scale (code 63) and tap 2 at code 0, which leaves the overdrive at the even slicer independent of its own last decision. Tap 2's code changes no load on the slicer output.

The bench first finds the even summer's gain and offset from two held inputs, then sets its input for ±15 mV at the even sampling edges. The loop time runs from the 50% crossing of ``ck0`` to the first crossing of 90% of the odd summer's step, with the levels before and after the step taken at the same clock phase. The bench prints the pieces of the worst step, and sets the loop to 1000 ps if a direction is missing or the overdrive at a step exceeds 16 mV.

Cause
-----

With the cells of the first lane, the bench at ss gave 94 ps for the rising steps of the odd summer: 35.6 ps to the latch split, 34.6 ps to both slicer outputs and 23.5 ps of tap settling. Its falling steps reached 90% only after 110 to 190 ps, because the odd summer's output kept moving for more than 100 ps after them. The slicer output latch was the main cause (see StrongARM output load), with the summer's slow output node after it.

Fix
---

The StrongARM output stage was rebuilt for the real load, and the summer lost the drains of N5 and N6 and half of the tap 2 pair from its outputs (see Summer compression below 450 mVppd). The ss figures after the change are from ``signoff sim build/dfe/kalvex.toml dfe --corner ss`` on a configuration that holds this bench.

=========================  =========  =========
Figure at ss               before     after
=========================  =========  =========
clock to latch split       35.4 ps    37.5 ps
latch split to outputs     42.9 ps    17.8 ps
outputs to 90% settling    112 ps     10.0 ps
tap1_loop_ps               190 ps     65.3 ps
tap1_loop_ui               2.38       0.82
=========================  =========  =========

The loop is 43.7 ps (0.55 UI) at tt and 31.9 ps (0.40 UI) at ff. The overdrive at the even slicer came out between 14.1 and 15.7 mV over the corners, because the calibration assumes a linear summer.

The output drivers were later doubled for doubled wire loads (see StrongARM output drivers at doubled wire loads). The loop was then 62.1 ps (0.78 UI) at ss, 41.9 ps (0.52 UI) at tt and 31.3 ps (0.39 UI) at ff. With the differential ``clk_buf`` it is 40.56, 57.29 and 30.63 ps at tt, ss and ff (``signoff sim`` of ``dfe`` at each corner on commit a765023), and the bench runs the steps a second time with ``ckinn`` 3 ps early for the slack to the other half's edge (see Tap-1 loop timing).
