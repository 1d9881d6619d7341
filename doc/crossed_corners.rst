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
     - ``-j`` of each ``signoff sim``, 2 by default, so the six crossings run up to twelve benches at once

The lane bench takes about 15 minutes of one core at each crossing, the gainstage bench about 2 minutes, and the slicer bench runs two ngspice sessions. A narrowed run such as ``make crossings CROSSINGS_CORNERS=slow_cold CROSSINGS_BENCHES="dfe slicer"`` leaves the other columns as not run. The target fails when a bench fails or leaves out a figure of the page, and the page still records what was measured. Each such failure is listed in ``build/crossings/failures.txt``.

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

This section is generated by ``make crossings`` and was made by ``make crossings`` on commit 7bf02d8 with uncommitted changes, from the ``signoff sim`` runs in ``build/crossings``. A figure in bold misses its limit, and a limit that the specification states at some corners only names them, because ``signoff sim --corner`` judges every row at the crossing. The wall time runs from the bench's start to the last line of its log.

lane
~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 8 14 12 12 12 12

   * - Figure
     - Unit
     - Limit
     - slow and cold
     - fast and hot at low supply
     - passives high
     - passives low
   * - PRBS7 errors
     - errors
     - at most 0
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
   * - Inner eye height at the data slicer input
     - mV
     - at least 60
     - 118.54
     - **53.03**
     - 130
     - **59.1**
   * - Inner eye height, even half
     - mV
     -
     - 118.54
     - 53.26
     - 130.24
     - 59.1
   * - Inner eye height, odd half
     - mV
     -
     - 119.38
     - 53.03
     - 130
     - 60.06
   * - Model eye on the lane's bits and codes
     - mV
     -
     - 116.87
     - 53
     - 126.81
     - 58.93
   * - Model eye height against the lane's
     - %
     - at most 20
     - 1.41
     - 0.05
     - 2.45
     - 0.28
   * - Energy per bit with clock buffers
     - pJ/bit
     - at most 1.5 (tt)
     - 0.6428
     - 0.9643
     - 0.7311
     - 0.9815
   * - Cells' energies against the lane's
     - %
     - at most 1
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
   * - Error-slicer ones in the compared window
     - bits
     - at least 20
     - 128
     - 128
     - 128
     - 128
   * - CTLE code
     -
     -
     - 7
     - 7
     - 7
     - 7
   * - Tap 1 code
     -
     -
     - 7
     - 3
     - 3
     - 3
   * - Tap 2 code
     -
     -
     - 0
     - 0
     - 0
     - 0
   * - Data level code
     -
     -
     - 30
     - 11
     - 31
     - 12
   * - Data level code at full scale
     -
     -
     - 0
     - 0
     - 0
     - 0
   * - Error threshold code
     -
     -
     - 15
     - 5
     - 15
     - 6
   * - Trim de
     -
     -
     - 0
     - 0
     - 0
     - 0
   * - Trim ee
     -
     -
     - 0
     - 0
     - 0
     - 0
   * - Trim do
     -
     -
     - 0
     - 0
     - 0
     - 0
   * - Trim eo
     -
     -
     - 0
     - 0
     - 0
     - 0
   * - Pre-cursor, model
     - mV
     -
     - 5.43
     - 1.36
     - 7.76
     - 1.32
   * - Pre-cursor, lane's least-squares fit
     - mV
     -
     - 4.47
     - 1.23
     - 5.99
     - 1.19
   * - Main cursor, model
     - mV
     -
     - 84.62
     - 33.36
     - 94.95
     - 36.62
   * - Main cursor, lane's least-squares fit
     - mV
     -
     - 86.74
     - 33.3
     - 97.52
     - 36.53
   * - First post-cursor, model
     - mV
     -
     - 9.27
     - 3.73
     - 2.94
     - 3.81
   * - First post-cursor, lane's least-squares fit
     - mV
     -
     - 13.05
     - 3.43
     - 9.03
     - 3.66
   * - Second post-cursor, model
     - mV
     -
     - -11.64
     - 0.29
     - -13.92
     - 0.03
   * - Second post-cursor, lane's least-squares fit
     - mV
     -
     - -12.19
     - 0.18
     - -15.15
     - -0.07
   * - Lane's eye peak after the model's phase
     - ps
     -
     - 1
     - -1
     - 0
     - 1
   * - Bench clock delay
     - ps
     -
     - 55.19
     - 60.29
     - 67.67
     - 56.69
   * - ck180 after ck0, mean
     - ps
     -
     - 80.45
     - 80.47
     - 80.39
     - 80.45
   * - ck0 duty cycle
     - %
     -
     - 51.46
     - 51.09
     - 51.4
     - 51.06
   * - rstb release to the first ckdiv rise
     - ps
     -
     - 555.3
     - 472.3
     - 525.2
     - 477.8
   * - CPU time of the bench
     - s
     -
     - 1020.8
     - 872.8
     - 905
     - 852.7
   * - Wall time
     - s
     -
     - 1340
     - 1185
     - 1207
     - 1169

dfe
~~~

.. list-table::
   :header-rows: 1
   :widths: 30 8 14 12 12 12 12

   * - Figure
     - Unit
     - Limit
     - slow and cold
     - fast and hot at low supply
     - passives high
     - passives low
   * - First-tap loop, 15 mV overdrive
     - UI
     - at most 1
     - 0.6729
     - 0.46856
     - 0.52981
     - 0.48451
   * - First-tap loop, 15 mV overdrive
     - ps
     -
     - 53.832
     - 37.485
     - 42.385
     - 38.761
   * - First-tap loop, rising decision
     - ps
     -
     - 52.707
     - 37.293
     - 42.37
     - 38.539
   * - First-tap loop, falling decision
     - ps
     -
     - 53.832
     - 37.485
     - 42.385
     - 38.761
   * - Clock to latch in the worst loop
     - ps
     -
     - 31.447
     - 24.196
     - 24.731
     - 24.105
   * - SR latch in the worst loop
     - ps
     -
     - 15.714
     - 9.2286
     - 11.955
     - 10.579
   * - Tap settling in the worst loop
     - ps
     -
     - 6.6705
     - 4.0604
     - 5.6992
     - 4.0774
   * - Summer gain
     -
     -
     - 0.60288
     - 0.54715
     - 0.58539
     - 0.57008
   * - Least overdrive at the even edges
     - mV
     -
     - 14.041
     - 14.563
     - 13.905
     - 14.572
   * - Tap 1 steps measured
     - steps
     -
     - 6
     - 6
     - 6
     - 6
   * - Wall time
     - s
     -
     - 829
     - 861
     - 807
     - 843

slicer
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 8 14 12 12 12 12

   * - Figure
     - Unit
     - Limit
     - slow and cold
     - fast and hot at low supply
     - passives high
     - passives low
   * - Mismatch samples
     - samples
     - at least 20
     - 20
     - 20
     - 20
     - 20
   * - Worst residual offset after trim
     - mV
     - at most 5
     - 1.6785
     - 1.2409
     - 1.8234
     - 1.3211
   * - Samples beyond the trim range
     - samples
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - Worst offset before trim
     - mV
     -
     - 34.052
     - 32.711
     - 32.831
     - 33.601
   * - Offset standard deviation before trim
     - mV
     -
     - 14.311
     - 14.012
     - 13.906
     - 14.316
   * - Worst hysteresis
     - mV
     -
     - -0.0014
     - -0.0131
     - -0.0074
     - -0.0131
   * - Trim step, mean
     - mV
     -
     - 2.4866
     - 2.4273
     - 2.4637
     - 2.4424
   * - Trim step, least
     - mV
     -
     - 0.8559
     - 0.3002
     - 0.5327
     - 0.7658
   * - Trim step, greatest
     - mV
     -
     - 5.5975
     - 5.5402
     - 6.2032
     - 5.4351
   * - Summer output common mode
     - mV
     -
     - 533.49
     - 526.63
     - 562.12
     - 569.89
   * - CPU time of the bench
     - s
     -
     - 514.7
     - 488.5
     - 612.4
     - 503.4
   * - Wall time
     - s
     -
     - 494
     - 489
     - 571
     - 490
