Crossed corners
===============

The locked corners pair slow transistors with a hot, low supply and fast transistors with a cold, high one. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them by hand, outside CI, with a corner header of the same form as signoff's. The figures are from those hand runs on the cells as they stood before the final summer and StrongARM changes where noted.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 10 8 14

   * - Crossing
     - Corner
     - Models
     - VDD
     - Temp
     - rscale, cscale
   * - slow and cold
     - ``slow_cold``
     - ss
     - 0.665 V
     - 0 °C
     - 1.2
   * - fast and hot at low supply
     - ``fast_hot``
     - ff
     - 0.665 V
     - 95 °C
     - 0.8
   * - passives high
     - ``passives_high``
     - tt
     - 0.70 V
     - 25 °C
     - 1.2
   * - passives low
     - ``passives_low``
     - tt
     - 0.70 V
     - 25 °C
     - 0.8
   * - slow with passives low
     - ``slow_passives_low``
     - ss
     - 0.665 V
     - 95 °C
     - 0.8
   * - fast with passives high
     - ``fast_passives_high``
     - ff
     - 0.735 V
     - 0 °C
     - 1.2

The last two are the locked ss and ff corners with only the passives moved, to 0.8 and 1.2. The design decks below were run at the first four. The clock cells were also run with ss models and passives at 0.8 and with ff models and passives at 1.2, so their rows count six runs.

The ``lane``, ``gainstage``, ``dfe`` and ``slicer`` benches run at the crossings through ``make crossings``. The target writes ``build/crossings/kalvex.toml``, which includes ``signoff/kalvex.toml`` and adds the six crossings as corners under the names above, because signoff adds the corners of an including file to the locked ones. Each crossing then runs in its own ``signoff sim`` with ``--corner``, beside the others, with its output in ``build/crossings/CORNER.log`` and its runs in ``build/crossings/CORNER``. The benches take the header, supply and temperature of the crossing from signoff's environment.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variable
     - Use
   * - ``CROSSINGS_CORNERS``
     - crossings to run, all six by default
   * - ``CROSSINGS_BENCHES``
     - benches to run, ``lane gainstage dfe slicer`` by default
   * - ``CROSSINGS_JOBS``
     - ``-j`` of each ``signoff sim``, 1 by default, so the six crossings run six benches at once

The lane bench takes about 5 minutes of one core at each crossing, the gainstage bench about 2 minutes, and the slicer bench runs two ngspice sessions. A narrowed run such as ``make crossings CROSSINGS_CORNERS=slow_cold CROSSINGS_BENCHES="dfe slicer"`` leaves the other columns as not run. The target fails when a bench fails or leaves out a figure of the page, and the page still records what was measured. Each such failure is listed in ``build/crossings/failures.txt``.

Design decks by hand
--------------------

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Block
     - Bench
     - Result at the crossings
   * - ``rx_term``
     - design deck
     - works; the termination is 40 or 60 Ω per side, the passive spread itself
   * - ``rx_bias``
     - design deck
     - current within 1.6% of vbg/R, phase margin about 90°
   * - ``ctle``
     - design deck
     - the ``ctle`` bench of the capacitor-only cell behind the termination's tap, run by ``signoff sim`` on the crossings' configuration: tail headroom 48.9, 66.6 and 68.1 mV and code 7 peaking 2.36, 2.27 and 2.15 dB below the ideal-tail copy at slow and cold, fast and hot and passives low, both rows met. At passives high its last transient stopped with a time step too small, so no figure was taken there.
   * - ``gain_cell``, ``doc``
     - ``gainstage`` bench
     - on the cells before the degenerated gain cells, every row met: gain 8.1 to 11.7 dB, bandwidth 31 to 41 GHz, compression 569 to 645 mVppd, loop gain 23 to 50, loop corner 1.7 to 2.4 kHz, tail headroom at least 28 mV. A first ratio-set DC amplifier left its tails 12 mV out of saturation at slow and cold and was mended (doc/notes/doc-slow-cold-headroom.rst). With the degenerated gain cells the bench and its PRBS7 runs go through ``make crossings`` at every crossing (below).
   * - ``summer``
     - design deck
     - with the degeneration that sets the gain to about 0.57 (R3 at 390 Ω), gain -4.6 to -5.2 dB and 1 dB compression at 867 to 919 mVppd in. At 450 mVppd in the main tails leave saturation at the peaks by up to 28 mV (passives low), with the gain within 0.1 dB of its small-signal value. Both taps at full scale adding to 450 mVppd out leave the main pair 54 mV out of saturation at fast and hot (listed as ``summer_main_pair_taps``). Earlier, with unity gain, compression was at 485 to 518 mVppd and a wider main pair mended the tails at passives low.
   * - ``strongarm``
     - design deck
     - clock to q at 15 mV from 32.9 ps (fast and hot) to 46.4 ps (slow and cold); at slow and cold inputs of 0.2 mV and below are unresolved after 75 ps
   * - ``slicer_ref``
     - design deck and ``threshold`` bench
     - threshold step at the slicer input 2.80 to 3.12 mV, DNL at most 0.017 LSB; slow and cold is 0.10 mV inside the 2.7 mV limit. The ``slicer`` mismatch bench runs through ``make crossings`` (below).
   * - ``clk_buf``
     - design deck
     - works at all six
   * - ``clk_div``
     - design deck
     - with the static flops, works at all six with no shunt, ck4 high in reset everywhere and a 641 ps period. The TSPC flops before them needed a 10 GΩ shunt at slow and cold.
   * - ``demux``
     - design deck
     - with the static flops, 0 word errors at all six with the default integration and no shunt. The TSPC flops before them stopped 16 ps in at slow and cold with a time step too small.

The ``budget`` and ``scan`` benches were not run at the crossings.

At slow and cold the third operating point of the ``dfe`` deck, after the input pattern is set, did not converge with ngspice's default stepping, and neither did the whole lane's by source stepping alone. The ``dfe`` deck now starts with ``.options noopiter gminsteps=0``, and the lane bench runs a deck once more with gmin stepping where its operating point fails (doc/notes/slow-cold-operating-points.rst).

.. the rest of this page is generated by make crossings; edit kalvex/crossings.py, not this text

Bench results
-------------

This section is generated by ``make crossings`` and was made by ``make crossings`` on commit 1f08344, from the ``signoff sim`` runs in ``build/crossings``. A figure in bold misses its limit, and a limit that the specification states at some corners only names them, because ``signoff sim --corner`` judges every row at the crossing. The wall time runs from the bench's start to the last line of its log.

lane
~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 8 14 12 12 12 12 12 12

   * - Figure
     - Unit
     - Limit
     - slow and cold
     - fast and hot at low supply
     - passives high
     - passives low
     - slow with passives low
     - fast with passives high
   * - PRBS7 errors
     - errors
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bits compared after settling
     - bits
     - at least 254
     - 254
     - 254
     - 254
     - 254
     - 254
     - 254
   * - Inner eye height at the data slicer input
     - mV
     - at least 60
     - 134.4
     - 61.12
     - 148.1
     - 64.58
     - **40.18**
     - 190.25
   * - Inner eye height, even half
     - mV
     -
     - 134.4
     - 61.12
     - 148.1
     - 64.58
     - 40.18
     - 190.25
   * - Inner eye height, odd half
     - mV
     -
     - 135.87
     - 61.9
     - 149.46
     - 65.22
     - 41.28
     - 192.39
   * - Model eye on the lane's bits and codes
     - mV
     -
     - 133.71
     - 61.2
     - 146.18
     - 64.52
     - 39.99
     - 194.08
   * - Model eye height against the lane's
     - %
     - at most 20
     - 0.51
     - 0.13
     - 1.3
     - 0.08
     - 0.48
     - 2.01
   * - Energy per bit with clock buffers
     - pJ/bit
     - at most 1.5 (tt)
     - 0.5614
     - 0.8656
     - 0.6455
     - 0.8729
     - 0.7786
     - 0.7056
   * - Cells' energies against the lane's
     - %
     - at most 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Error-slicer ones paired with a data zero
     - bits
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Error-slicer ones in the compared window
     - bits
     - at least 20
     - 128
     - 128
     - 128
     - 128
     - 128
     - 128
   * - CTLE code
     -
     - at most 6
     - 2
     - 5
     - 1
     - 5
     - **7**
     - 1
   * - Tap 1 code
     -
     -
     - 2
     - 0
     - 3
     - 0
     - 0
     - 1
   * - Tap 2 code
     -
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Data level code
     -
     -
     - 30
     - 12
     - 29
     - 14
     - 9
     - 36
   * - Data level code at full scale
     -
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Error threshold code
     -
     -
     - 15
     - 6
     - 14
     - 7
     - 4
     - 18
   * - Trim de
     -
     -
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
   * - Trim ee
     -
     -
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
   * - Trim do
     -
     -
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
   * - Trim eo
     -
     -
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
   * - Pre-cursor, model
     - mV
     -
     - 4.7
     - 0.9
     - 5.06
     - 0.76
     - 0.72
     - 6.92
   * - Pre-cursor, lane's least-squares fit
     - mV
     -
     - 3.78
     - 0.78
     - 3.83
     - 0.67
     - 0.66
     - 4.14
   * - Main cursor, model
     - mV
     -
     - 81.56
     - 37.42
     - 88.46
     - 39.38
     - 25.21
     - 117.23
   * - Main cursor, lane's least-squares fit
     - mV
     -
     - 82.69
     - 37.29
     - 90.09
     - 39.24
     - 25.2
     - 122.71
   * - First post-cursor, model
     - mV
     -
     - 2.41
     - -0.08
     - 4.15
     - -0.33
     - 0.99
     - 1.44
   * - First post-cursor, lane's least-squares fit
     - mV
     -
     - 5.43
     - -0.21
     - 7.72
     - -0.36
     - 0.85
     - 13.77
   * - Second post-cursor, model
     - mV
     -
     - -4.49
     - 0.02
     - -3.08
     - -0.13
     - 0.02
     - -4.13
   * - Second post-cursor, lane's least-squares fit
     - mV
     -
     - -4.79
     - -0.08
     - -3.7
     - -0.24
     - -0.05
     - -5.53
   * - Lane's eye peak after the model's phase
     - ps
     -
     - 2
     - 1
     - 2
     - 1
     - 3
     - 8
   * - Main cursor over the rms noise at the summer output
     -
     - at least 50
     - **41.37**
     - **18.36**
     - **39.6**
     - **20.97**
     - **15.61**
     - **44.77**
   * - Bench clock delay
     - ps
     -
     - 49.69
     - 51.29
     - 58.42
     - 47.44
     - 40.57
     - 65.58
   * - ck180 after ck0, mean
     - ps
     -
     - 80.47
     - 80.46
     - 80.34
     - 80.46
     - 80.73
     - 80.35
   * - ck0 duty cycle
     - %
     -
     - 51.49
     - 51.14
     - 51.39
     - 51.06
     - 51.12
     - 51.52
   * - rstb release to the first ckdiv rise
     - ps
     -
     - 549.8
     - 463.4
     - 515.9
     - 468.6
     - 506.4
     - 487.6
   * - CPU time of the bench
     - s
     -
     - 416.7
     - 395.9
     - 412.5
     - 389.2
     - 362.2
     - 436.4
   * - Wall time
     - s
     -
     - 411
     - 572
     - 601
     - 561
     - 564
     - 659

gainstage
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 8 14 12 12 12 12 12 12

   * - Figure
     - Unit
     - Limit
     - slow and cold
     - fast and hot at low supply
     - passives high
     - passives low
     - slow with passives low
     - fast with passives high
   * - Low-frequency gain, loaded by the summers
     - dB
     - at least 7
     - 10.425
     - 8.9028
     - 11.538
     - 9.1043
     - **5.3792**
     - 13.266
   * - Bandwidth, loaded by the summers
     - GHz
     - at least 8
     - 17.31
     - 22.539
     - 17.978
     - 23.981
     - 20.108
     - 19.717
   * - Output 1 dB compression
     - mVppd
     - at least 500
     - 571.15
     - 582.55
     - 625.52
     - 620.81
     - **467.31**
     - 646.48
   * - Bandwidth gained by the varactors
     - %
     - at least 25 (stretch)
     - 25.392
     - 25.695
     - 29.523
     - 25.871
     - 16.02
     - 35.485
   * - Offset loop gain
     -
     - at least 20
     - 47.733
     - 23.25
     - 46.526
     - 34.35
     - **18.812**
     - 55.518
   * - Offset loop closed-loop corner
     - kHz
     - at most 4
     - 1.6213
     - 1.8082
     - 1.5789
     - 2.6414
     - 1.4783
     - 1.8829
   * - Share of a 10 mV offset removed
     - %
     - at least 95
     - 97.706
     - 95.362
     - 97.659
     - 96.912
     - **94.423**
     - 98.011
   * - Output offset for a 10 mV shift on one input device
     - mV
     -
     - 0.76183
     - 1.2927
     - 0.88368
     - 0.88084
     - 1.0361
     - 0.91605
   * - Worst tail VDS above saturation
     - mV
     - at least 0
     - 20.944
     - 12.319
     - 63.77
     - 29.893
     - **-26.9**
     - 113.26
   * - Output range within 1 dB of the incremental gain
     - mVppd
     -
     - 478.24
     - 439.03
     - 339.24
     - 509.94
     - 305.87
     - 267.63
   * - PRBS7 output below compression, worst code
     - dB
     - at least 3
     - **1.0869**
     - 8.9615
     - **0.78685**
     - 9.01
     - 9.7095
     - **0.0089152**
   * - Linear range above the PRBS7 output, worst code
     - dB
     - at least 1
     - **-0.45522**
     - 6.5046
     - **-4.5278**
     - 7.3013
     - 6.0279
     - **-7.6514**
   * - Wall time
     - s
     -
     - 631
     - 181
     - 188
     - 176
     - 207
     - 200

dfe
~~~

.. list-table::
   :header-rows: 1
   :widths: 30 8 14 12 12 12 12 12 12

   * - Figure
     - Unit
     - Limit
     - slow and cold
     - fast and hot at low supply
     - passives high
     - passives low
     - slow with passives low
     - fast with passives high
   * - First-tap loop, 15 mV overdrive
     - UI
     - at most 1
     - 0.66721
     - 0.46803
     - 0.52757
     - 0.48384
     - 0.66176
     - 0.42223
   * - First-tap loop, 15 mV overdrive
     - ps
     -
     - 53.377
     - 37.443
     - 42.206
     - 38.707
     - 52.941
     - 33.779
   * - First-tap loop, rising decision
     - ps
     -
     - 52.8
     - 37.227
     - 42.174
     - 38.475
     - 52.039
     - 33.714
   * - First-tap loop, falling decision
     - ps
     -
     - 53.377
     - 37.443
     - 42.206
     - 38.707
     - 52.941
     - 33.779
   * - Clock to latch in the worst loop
     - ps
     -
     - 30.889
     - 24.196
     - 24.731
     - 24.106
     - 33.529
     - 19.774
   * - SR latch in the worst loop
     - ps
     -
     - 15.879
     - 9.2322
     - 11.959
     - 10.582
     - 13.638
     - 8.924
   * - Tap settling in the worst loop
     - ps
     -
     - 6.6088
     - 4.0141
     - 5.5157
     - 4.0184
     - 5.7737
     - 5.0801
   * - Summer gain
     -
     -
     - 0.59044
     - 0.54711
     - 0.58538
     - 0.57004
     - 0.53405
     - 0.60133
   * - Least overdrive at the even edges
     - mV
     -
     - 14.268
     - 14.565
     - 13.91
     - 14.576
     - 14.639
     - 14.536
   * - Tap 1 steps measured
     - steps
     -
     - 6
     - 6
     - 6
     - 6
     - 6
     - 6
   * - Wall time
     - s
     -
     - 599
     - 621
     - 654
     - 627
     - 617
     - 778

slicer
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 8 14 12 12 12 12 12 12

   * - Figure
     - Unit
     - Limit
     - slow and cold
     - fast and hot at low supply
     - passives high
     - passives low
     - slow with passives low
     - fast with passives high
   * - Mismatch samples
     - samples
     - at least 20
     - 20
     - 20
     - 20
     - 20
     - 20
     - 20
   * - Worst residual offset after trim
     - mV
     - at most 5
     - 1.6785
     - 1.2419
     - 1.8235
     - 1.3211
     - 1.1533
     - 3.1648
   * - Samples beyond the trim range
     - samples
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Worst offset before trim
     - mV
     -
     - 34.052
     - 32.712
     - 32.831
     - 33.601
     - 34.05
     - 32.845
   * - Offset standard deviation before trim
     - mV
     -
     - 14.311
     - 14.012
     - 13.906
     - 14.316
     - 14.874
     - 14.177
   * - Worst hysteresis
     - mV
     -
     - -0.0014
     - -0.0131
     - -0.0074
     - -0.0131
     - -0.0062
     - -0.0129
   * - Trim step, mean
     - mV
     -
     - 2.486
     - 2.4274
     - 2.4637
     - 2.4423
     - 1.8647
     - 2.5528
   * - Trim step, least
     - mV
     -
     - 0.8559
     - 0.3003
     - 0.5327
     - 0.7658
     - 0.1049
     - 0.4208
   * - Trim step, greatest
     - mV
     -
     - 5.5975
     - 5.5407
     - 6.2031
     - 5.4351
     - 4.4612
     - 6.7133
   * - Summer output common mode
     - mV
     -
     - 533.49
     - 526.62
     - 562.11
     - 569.89
     - 543.33
     - 594.1
   * - CPU time of the bench
     - s
     -
     - 295.5
     - 278.1
     - 382.1
     - 287.9
     - 248.9
     - 363.1
   * - Wall time
     - s
     -
     - 462
     - 617
     - 731
     - 616
     - 558
     - 741
