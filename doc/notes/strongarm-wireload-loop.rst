StrongARM output drivers at doubled wire loads
==============================================

Cause
-----

The first-tap loop runs from the sampling edge through the data slicer's latch, its output drivers and the route between the halves to the tap 1 pair of the other summer. Most of the load on ``qp`` and ``qn`` is wire (60 µm between the halves and the cell's own 20 µm), so it grows with the wire loads while the gates stay. At ss ``qp`` carries about 32 fF, and about 51 fF with every wire load doubled. With 48-fin pull-ups and 32-fin pull-downs, the time from the latch split to both outputs grew from 17.8 ps to 27.0 ps, the slower output edges stretched the tap settling from 9.9 ps to 17.1 ps, and the loop took 88.2 ps (1.10 UI) at ss (see First-tap loop at doubled wire loads).

Fix
---

The output drivers were doubled to 96-fin pull-ups and 64-fin pull-downs, and the ``setb`` and ``resetb`` inverters that drive the pull-ups to 8-fin PMOS and 24-fin NMOS. The ``set`` and ``reset`` inverters stay at 14-fin PMOS and 6-fin NMOS because their gates load the latch nodes, and the other candidates tried below show how little load those nodes can take. The summer is unchanged.

Each candidate was netlisted with its sizes and run with ``signoff sim CONFIG dfe --corner ss --at wirescale=2``. The table gives the worst step and its pieces.

=====================================================  ==========  ==============  =================  ===============
Candidate at ss, wirescale 2                           tap1_loop   clock to latch  latch to outputs   tap settling
=====================================================  ==========  ==============  =================  ===============
48/32-fin drivers (before)                             88.2 ps     44.1 ps         27.0 ps            17.1 ps
72/48-fin drivers, 6/18-fin ``setb`` inverters         80.9 ps     45.4 ps         22.0 ps            13.6 ps
96/64-fin drivers, 8/24-fin ``setb`` inverters         79.1 ps     47.4 ps         19.9 ps            11.9 ps
144/96-fin drivers, 12/36-fin ``setb`` inverters       85.2 ps     58.2 ps         16.8 ps            10.2 ps
96/64, ``set`` inverters 16/6 fins                     81.9 ps     53.1 ps         17.0 ps            11.8 ps
96/64, ``set`` inverters 20/8 fins                     234 ps      218 ps          14.4 ps            1.3 ps
96/64, tap 1 pair of 32 fins                           82.6 ps     47.3 ps         19.7 ps            15.5 ps
96/64, 24-fin tail                                     232 ps      201 ps          20.1 ps            10.6 ps
=====================================================  ==========  ==============  =================  ===============

Wider drivers beyond 96/64 fins load ``set`` and ``reset`` enough to slow the latch split, and wider ``set`` inverters load the latch nodes directly. A 32-fin tap 1 pair needs more of the output swing to steer its current, so it settles later, and it would bring back the DAC compression that the 64-fin pair removed (see Summer tap DAC compression at full scale). A 24-fin tail closes the loop in 67.1 to 70.0 ps once the clock has settled, but it loads ``ck0`` and leaves the first full step of the bench unresolved for 200 ps, while ``ck0`` is still settling after the operating point.

The worst step at doubled loads is the first one that moves the odd summer, 1.3 ns after ``ck0`` starts. The clock is still settling there (see clk_buf operating point), and its clock to latch is 47.4 ps against 41.2 ps three steps later. The later steps take 73.2 to 75.3 ps. The two steps before it move the odd summer by less than 0.2 mV, because the even slicer has not yet started to follow its latch, and they do not set the figure.

Results
-------

The figures are from ``signoff sim build/dfe/kalvex.toml dfe`` at each corner, on a configuration that holds this bench, and with ``--at wirescale=2`` for doubled wire loads.

=================================  ===========  ===============  ===========  ===========
Figure                             ss           ss, wirescale 2  tt           ff
=================================  ===========  ===============  ===========  ===========
clock to latch                     39.3 ps      47.4 ps          25.3 ps      19.7 ps
latch to outputs                   15.5 ps      19.9 ps          11.8 ps      7.8 ps
outputs to 90% settling            7.4 ps       11.9 ps          4.8 ps       3.8 ps
tap1_loop_ps                       62.1 ps      79.1 ps          41.9 ps      31.3 ps
tap1_loop_ui                       0.777        0.989            0.523        0.391
=================================  ===========  ===============  ===========  ===========

The slicer bench at ss (``signoff sim build/dfe/kalvex.toml slicer --corner ss``) is unchanged within its scatter, because the input pairs, the latch and the ``set`` and ``reset`` inverters keep their sizes. It gives a worst residual offset of 0.91 mV after trim (0.98 mV before the change), 32.9 mV before trim, a sigma of 14.1 mV, no sample beyond the trim range and -0.01 mV of hysteresis.

The lane at ss (``signoff sim build/dfe/kalvex.toml lane --corner ss``) had no errors over 254 bits, an inner eye of 164.1 mV, 0.668 pJ/bit against 0.662 pJ/bit before the change, and the model's eye within 17.2% of the lane's. That run took its sampling phase from a clock run that reads ``ck0`` once ``clk_buf`` has settled, which put ``ck0`` 5.6 ps earlier than the run before the change (28.5 ps of clock delay against 34.1 ps). Read 5.6 ps later from the same waveforms, the inner eye is 172.0 mV against 177.7 mV before the change. The two effects were not separated by a lane run with the old drivers and the new clock run.

The StrongARM deck's table in StrongARM output load is for the 48/32-fin drivers and was not rerun.
