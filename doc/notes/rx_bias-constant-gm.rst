rx_bias constant-gm share for the gain cells
============================================

Design
------

The vbg reference sets every output as 0.4 V over R2, so I·R holds over the corners while gm·R falls with the resistors. A beta multiplier is added beside it. N21 (2 fins) and N22 (8 fins, R8 of 7.3 kΩ in its source) share a gate, and the PMOS pair N19 and N20 (4 fins each) forces equal currents, so the core settles where gm of N22 times R8 is fixed. R8 is of the same kind as the loads and moves with rscale. The core carries 10.45 µA at tt.

Half of nb_gain now comes from the core. N10 was cut to 2 fins (10 µA from the vbg reference) and N18 (4 fins, 2.5 µA per fin as N19) adds 10 µA from the core into the same 3 kΩ and diode N11. The gain cells keep their mirror ratios. nb_ctle, nb_doc, nb_sum and nb_ref stay on the vbg reference.

Start-up is R9 (200 kΩ), N23 and N24. With no current in the core, N23 is off, cgm_start sits at vdd and N24 pulls cgm_gate down while it lifts cgm_diode, so zero current is no rest state. Once the core runs, N23 holds cgm_start within 30 mV of ground and N24 is cut off with its gate 0.28 to 0.38 V below its source, carrying at most 0.12 pA (slow_low). A 1 µs supply ramp from zero brings nb_gain to its operating point at all nine corners (hand runs of the bias cell).

Output currents at tt from the rx_bias design deck (hand run at tt, before on main at 44d99ca):

=======  ===========  ==========
Output   Before (µA)  After (µA)
=======  ===========  ==========
nb_ctle  19.98        19.98
nb_gain  19.98        20.08
nb_doc   19.98        19.98
nb_sum   19.98        19.98
nb_ref   19.98        19.98
=======  ===========  ==========

Of the 20.08 µA in nb_gain, 10.10 µA comes from the core and 9.99 µA from the vbg reference. The power-up ramp of the same deck reaches 20.08 µA in nb_gain and 10.45 µA in the core, and the vbg loop shows 89.9° of phase margin.

What the core tracks
--------------------

On ASAP7 the core does not reach the square-law ideal. Hand runs of the bias cell alone gave its current as R to the power −1.35 at tt (the passives at 0.8 against 1.2), where I ∝ 1/R² would be needed. The low-density device N22 holds its gm·R within 1% over the passives, but a 4-fin diode at 5 µA per fin has gm ∝ I^0.45, so holding its gm·R at passives ×0.8 would need about 1.6 times the current. The core current also rises 27% from 25 to 95 °C and 6% with ss models, and falls 6% at 0.665 V. The rise with temperature is inherent to constant gm, and it is what limits the share below.

nb_gain before and after at each corner (hand runs of the bias cell):

=============  ===========  ==========  =====
Corner         Before (µA)  After (µA)  Ratio
=============  ===========  ==========  =====
tt             19.98        20.08       1.00
ss             16.64        18.13       1.09
ff             25.02        25.02       1.00
slow_low       23.89        27.77       1.16
fast_high      16.94        16.02       0.95
slow_cold      16.47        15.44       0.94
fast_hot       25.28        27.86       1.10
passives_high  16.78        16.36       0.98
passives_low   24.67        26.01       1.05
=============  ===========  ==========  =====

Gain stage
----------

The gainstage bench (``signoff sim`` with a configuration that adds the crossings as corners, one corner per run) before the change, on main at 44d99ca in runs build/bias-gs-before-CORNER:

=============  =========  ========  ===========  =============  ===============  =============
Corner         Gain (dB)  BW (GHz)  Compression  Tail headroom  Linear headroom  Linear margin
                                    (mVppd)      (mV)           (dB)             (dB)
=============  =========  ========  ===========  =============  ===============  =============
tt             10.50      20.54     622.0        50.5           5.68             4.11
ss             8.28       14.89     516.2        12.7           5.04             2.22
ff             11.19      26.43     649.8        85.1           8.34             2.97
slow_low       4.56       18.84     383.7        −8.9           10.78            6.89
fast_high      13.57      20.31     683.0        108.7          0.23             −7.75
slow_cold      10.78      17.92     613.6        15.6           2.57             −2.32
fast_hot       8.32       21.43     517.1        22.8           10.25            7.33
passives_high  11.69      18.21     643.1        61.7           1.76             −3.87
passives_low   8.81       23.38     582.6        36.0           10.32            8.48
=============  =========  ========  ===========  =============  ===============  =============

After the change, in runs build/bias-gs-after-CORNER:

=============  =========  ========  ===========  =============  ===============  =============
Corner         Gain (dB)  BW (GHz)  Compression  Tail headroom  Linear headroom  Linear margin
                                    (mVppd)      (mV)           (dB)             (dB)
=============  =========  ========  ===========  =============  ===============  =============
tt             10.53      20.59     625.5        50.0           5.70             4.14
ss             8.80       15.58     579.1        3.8            5.45             3.08
ff             11.19      26.43     649.9        85.0           8.34             2.97
slow_low       5.38       20.11     468.1        −26.7          11.67            7.98
fast_high      13.27      19.72     646.8        113.5          0.21             −7.41
slow_cold      10.43      17.31     571.4        21.5           2.45             0.90
fast_hot       8.90       22.54     583.0        12.4           10.69            8.22
passives_high  11.54      17.98     625.7        64.1           1.74             −3.55
passives_low   9.10       23.98     620.8        30.0           10.57            8.87
=============  =========  ========  ===========  =============  ===============  =============

The spread of the gain over the nine corners narrows from 9.0 to 7.9 dB, and every gainstage row at tt, ss and ff that was met stays met. At slow_low the gain, compression, offset loop gain (16.77 to 18.81), offset removed (93.80 to 94.42%) and tail headroom still miss, and the tail headroom there is 18 mV worse. The varactor widening, a stretch row, rises at ss from 19.8 to 21.5% and still misses its 25%. The linear headroom and margin at fast_high, slow_cold and passives_high come from the CTLE's swing and the stage's linear range at high passives, which the bias barely moves.

Lane
----

The lane bench (``signoff sim`` at one corner per run, runs build/bias-lane-before-CORNER on main at 44d99ca and build/bias-lane-after-CORNER after the change) trained CTLE code 7 everywhere it ran:

========  ==========  =========  =========  ========
Corner    Eye before  Eye after  h0 before  h0 after
          (mV)        (mV)       (mV)       (mV)
========  ==========  =========  =========  ========
tt                    99.63                 63.76
ss        73.01       81.5       52.99      57.49
ff                    85.16                 52.1
slow_low  29.44       33.53      19.93      23.01
========  ==========  =========  =========  ========

Every run made 0 errors in 254 bits, and h0 is the lane's least-squares fit. The lane was not run before the change at tt and ff, where nb_gain moves by 0.5% or less. There the CI run of d23a095, whose cells are those of main, gave 99.19 and 85.15 mV, and it gave the same 73.01 mV at ss. At fast_high the lane bench still stops with "the offset loop did not settle within the run", as on main, since the offset loop's bias and its settling are not changed here. The eye at slow_low stays short of 60 mV. There the gain stage is 1.6 dB short of its 7 dB, with the input tails of both cells out of saturation on the ramp, and the CTLE's zero sits 1.56 times higher than at tt, which no bias moves.

With every wire load doubled at ss, after the change, the wireload bench (run build/bias-wireload-after-ss) made 0 errors with an eye of 77 mV and a vertical margin of 35.81 mV, against 68.5 and 28.0 mV in the last hand run of ``make wireload``, on b155def. The gainstage bench at ss with ``--at wirescale=2`` (run build/bias-gs-after-ss-wirescale2) gave 8.80 dB, 13.58 GHz, 578.4 mVppd and a tail headroom of 3.86 mV, and met its own rows.

Attempts
--------

The attempts below were hand runs of a copy of the gainstage deck without its PRBS7 runs (operating point, AC and the ramp), with build/bias-exp as the run folder. With the design kept, this copy gives the bench's gain and tail headroom to the printed digits at ss and slow_low. Every attempt with a larger share missed the tail headroom row at ss, in the first gain cell's input tails, whose sources follow the CTLE's output common mode.

=====================================  ================  ============  ==================  =================
Share from the core                    ss headroom (mV)  ss gain (dB)  slow_low gain (dB)  slow_low headroom
                                                                                           (mV)
=====================================  ================  ============  ==================  =================
nb_ctle and nb_gain whole              −23.8             9.02          5.58                −65.6
nb_gain whole                          −2.8              9.14          5.84                −48.4
nb_ctle whole, nb_gain on vbg          −11.9             8.15
nb_ctle and nb_gain half               −6.3              8.70          5.24                −40.8
nb_ctle quarter, nb_gain half          −2.4              8.78
nb_gain three quarters                 0.9               8.96          5.62                −35.7
nb_gain half (kept)                    3.8               8.80          5.38                −26.7
=====================================  ================  ============  ==================  =================

R8 was 7.3 or 7.4 kΩ in these runs, which moves the core current by about 1%. Three quarters meets the row by 0.9 mV and was not kept, since the CTLE is being resized and its output common mode sets this margin. The whole core raises the CTLE current at ss by 17%, which lowers the gain stage's input common mode by 30 mV.

No bias alone brings slow_low to 7 dB. With an ideal source in place of nb_gain at slow_low, 1.0, 1.1, 1.25 and 1.4 times 25 µA (20 µA over rscale, where the vbg reference gives 23.89 µA) gave 4.83, 5.33, 5.86 and 6.20 dB, with tail headroom of −14.2, −25.6, −49.9 and −73.5 mV (same copy of the deck, hand runs). A full constant-gm bias of the CTLE needs its output common mode held apart from its current, and the gain cells need more headroom at 0.665 V before they can take a larger share.

Core variants at other ratios and densities were swept in the bias cell alone. A unit device of 1 fin at about 27 µA left the loop with almost no dependence on R (exponent 0.35), and K = 2 gave 1.30. K = 3 and K = 4 with the unit device at 5 to 7 µA per fin gave 1.35 to 1.42.
