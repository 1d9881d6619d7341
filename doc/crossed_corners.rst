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

The clock cells were also run with ss models and passives at 0.8 and with ff models and passives at 1.2.

The ``lane``, ``dfe`` and ``slicer`` benches run at the crossings through ``make crossings``. The target writes ``build/crossings/kalvex.toml``, which includes ``signoff/kalvex.toml`` and adds the four crossings as corners under the names above, because signoff adds the corners of an including file to the locked ones. Each crossing then runs in its own ``signoff sim`` with ``--corner``, beside the others, with its output in ``build/crossings/CORNER.log`` and its runs in ``build/crossings/CORNER``. The benches take the header, supply and temperature of the crossing from signoff's environment.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variable
     - Use
   * - ``CROSSINGS_CORNERS``
     - crossings to run, all four by default
   * - ``CROSSINGS_BENCHES``
     - benches to run, ``lane dfe slicer`` by default
   * - ``CROSSINGS_JOBS``
     - ``-j`` of each ``signoff sim``, 2 by default, so the four crossings share eight cores

The lane bench takes about 15 minutes of one core at each crossing and the slicer bench runs two ngspice sessions. A narrowed run such as ``make crossings CROSSINGS_CORNERS=slow_cold CROSSINGS_BENCHES="dfe slicer"`` leaves the other columns as not run. The target fails when a bench fails or leaves out a figure of the page, and the page still records what was measured. Each such failure is listed in ``build/crossings/failures.txt``.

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
     - works, but code 7 peaks at 4.5, 9.1, 4.7 and 9.0 GHz, outside 6 to 8 GHz (listed as ``ctle_peak_corners``). Data left during ``cal`` is 1.3 to 4.2 mVppd against 1.2 at tt.
   * - ``gain_cell``, ``doc``
     - ``gainstage`` bench
     - every row met: gain 8.1 to 11.7 dB, bandwidth 31 to 41 GHz, compression 569 to 645 mVppd, loop gain 23 to 50, loop corner 1.7 to 2.4 kHz, tail headroom at least 28 mV. A first ratio-set DC amplifier left its tails 12 mV out of saturation at slow and cold and was mended (doc/notes/doc-slow-cold-headroom.rst).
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

At slow and cold the third operating point of the ``dfe`` deck, after the input pattern is set, does not converge with ngspice's default stepping. A hand run of the same deck with ``.options noopiter gminsteps=0``, the options that the lane decks start with, converged and gave a tap-1 loop of 53.8 ps (0.673 UI) at a least overdrive of 14.0 mV.

.. the rest of this page is generated by make crossings; edit kalvex/crossings.py, not this text

Bench results
-------------

This section is generated by ``make crossings`` and was made by ``make crossings CROSSINGS_CORNERS="slow_cold"`` on commit 338208c, from the ``signoff sim`` runs in ``build/crossings``. A figure in bold misses its limit, and a limit that the specification states at some corners only names them, because ``signoff sim --corner`` judges every row at the crossing. The wall time runs from the bench's start to the last line of its log.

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
     - not run
     - not run
     - not run
   * - Bits compared after settling
     - bits
     - at least 254
     - 254
     - not run
     - not run
     - not run
   * - Inner eye height at the data slicer input
     - mV
     - at least 60
     - 211.2
     - not run
     - not run
     - not run
   * - Inner eye height, even half
     - mV
     -
     - 211.2
     - not run
     - not run
     - not run
   * - Inner eye height, odd half
     - mV
     -
     - 211.23
     - not run
     - not run
     - not run
   * - Model eye on the lane's bits and codes
     - mV
     -
     - 261.49
     - not run
     - not run
     - not run
   * - Model eye height against the lane's
     - %
     - at most 20
     - **23.81**
     - not run
     - not run
     - not run
   * - Energy per bit with clock buffers
     - pJ/bit
     - at most 1.5 (tt)
     - 0.6109
     - not run
     - not run
     - not run
   * - Cells' energies against the lane's
     - %
     - at most 1
     - 0
     - not run
     - not run
     - not run
   * - Error-slicer ones paired with a data zero
     - bits
     - at most 0
     - 0
     - not run
     - not run
     - not run
   * - Error-slicer ones in the compared window
     - bits
     - at least 20
     - 128
     - not run
     - not run
     - not run
   * - CTLE code
     -
     -
     - 3
     - not run
     - not run
     - not run
   * - Tap 1 code
     -
     -
     - 63
     - not run
     - not run
     - not run
   * - Tap 2 code
     -
     -
     - 0
     - not run
     - not run
     - not run
   * - Data level code
     -
     -
     - 63
     - not run
     - not run
     - not run
   * - Data level code at full scale
     -
     -
     - 1
     - not run
     - not run
     - not run
   * - Error threshold code
     -
     -
     - 31
     - not run
     - not run
     - not run
   * - Trim de
     -
     -
     - 0
     - not run
     - not run
     - not run
   * - Trim ee
     -
     -
     - 0
     - not run
     - not run
     - not run
   * - Trim do
     -
     -
     - 0
     - not run
     - not run
     - not run
   * - Trim eo
     -
     -
     - 0
     - not run
     - not run
     - not run
   * - Main cursor
     - mV
     -
     - 176.13
     - not run
     - not run
     - not run
   * - First post-cursor
     - mV
     -
     - 84.85
     - not run
     - not run
     - not run
   * - Second post-cursor
     - mV
     -
     - -3.33
     - not run
     - not run
     - not run
   * - Bench clock delay
     - ps
     -
     - 63.19
     - not run
     - not run
     - not run
   * - ck180 after ck0, mean
     - ps
     -
     - 80.43
     - not run
     - not run
     - not run
   * - ck0 duty cycle
     - %
     -
     - 51.48
     - not run
     - not run
     - not run
   * - rstb release to the first ckdiv rise
     - ps
     -
     - 563.3
     - not run
     - not run
     - not run
   * - CPU time of the bench
     - s
     -
     - 870.1
     - not run
     - not run
     - not run
   * - Wall time
     - s
     -
     - 908
     - not run
     - not run
     - not run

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
     - failed
     - not run
     - not run
     - not run
   * - First-tap loop, 15 mV overdrive
     - ps
     -
     - failed
     - not run
     - not run
     - not run
   * - First-tap loop, rising decision
     - ps
     -
     - failed
     - not run
     - not run
     - not run
   * - First-tap loop, falling decision
     - ps
     -
     - failed
     - not run
     - not run
     - not run
   * - Clock to latch in the worst loop
     - ps
     -
     - failed
     - not run
     - not run
     - not run
   * - SR latch in the worst loop
     - ps
     -
     - failed
     - not run
     - not run
     - not run
   * - Tap settling in the worst loop
     - ps
     -
     - failed
     - not run
     - not run
     - not run
   * - Summer gain
     -
     -
     - failed
     - not run
     - not run
     - not run
   * - Least overdrive at the even edges
     - mV
     -
     - failed
     - not run
     - not run
     - not run
   * - Tap 1 steps measured
     - steps
     -
     - failed
     - not run
     - not run
     - not run
   * - Wall time
     - s
     -
     - 518
     - not run
     - not run
     - not run

The dfe bench failed at slow and cold: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/slow\_cold/spec/dfe/slow\_cold/run.log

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
     - not run
     - not run
     - not run
   * - Worst residual offset after trim
     - mV
     - at most 5
     - 1.6785
     - not run
     - not run
     - not run
   * - Samples beyond the trim range
     - samples
     - at most 0
     - 0
     - not run
     - not run
     - not run
   * - Worst offset before trim
     - mV
     -
     - 34.052
     - not run
     - not run
     - not run
   * - Offset standard deviation before trim
     - mV
     -
     - 14.311
     - not run
     - not run
     - not run
   * - Worst hysteresis
     - mV
     -
     - -0.0014
     - not run
     - not run
     - not run
   * - Trim step, mean
     - mV
     -
     - 2.4866
     - not run
     - not run
     - not run
   * - Trim step, least
     - mV
     -
     - 0.8559
     - not run
     - not run
     - not run
   * - Trim step, greatest
     - mV
     -
     - 5.5975
     - not run
     - not run
     - not run
   * - Summer output common mode
     - mV
     -
     - 533.49
     - not run
     - not run
     - not run
   * - CPU time of the bench
     - s
     -
     - 468.1
     - not run
     - not run
     - not run
   * - Wall time
     - s
     -
     - 260
     - not run
     - not run
     - not run
