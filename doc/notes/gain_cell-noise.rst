Noise of the first gain cell
============================

The first gain cell makes about 45% of the noise power at the summer output, and the row ``main_cursor_over_noise`` (at least 50) is missed at every corner. Both cells of the gain stage use the same cell, so every change below applies to both. The cell's gain cannot simply rise, because the gain stage's PRBS7 output must stay 1 dB inside its linear range (``gainstage_linear_margin``), and its tail current cannot rise, because the input tail of the first cell has only 3.4 mV of headroom at ss.

Cause
-----

The noise summary of the lane bench at tt (CI run of commit 38aa598) splits the first cell's share as follows. Each figure is the device's part of the noise power at the summer output.

======================================  ==========
Devices of the first cell               Share
======================================  ==========
R1 and R2 (first-stage loads)           15.8%
N1 and N2 (input pair)                  11.7%
R5 (input degeneration)                 5.6%
R6, N5, N6, N13, N15 (feedback pair)    7.2%
N3, N4, R3, R4 (output pair and loads)  4.0%
N11 and N14 (input tails)               1.5%
======================================  ==========

The loads, the input pair and its degeneration carry nearly three quarters of the cell's noise. Their input-referred noise falls only as the transconductance of the degenerated input pair rises, and that raises the cell's gain as well, unless the load or the feedback takes the gain back.

Attempts
--------

Each attempt was run with ``signoff sim signoff/kalvex.toml lane --corner tt`` and ``signoff sim signoff/kalvex.toml gainstage --corner ss`` on the cells of commit 2cb9087 with the gain cell's schematic changed as listed. The run folders are under build/ of the project.

====  ==========================================================  =========================================
Run   Change to the cell                                          Run folders
====  ==========================================================  =========================================
a1    N1 and N2 from 52 to 104 fins at the same 0.24 mA           gaincell-lane-tt-a1, gaincell-gs-ss-a1
a2    varactors N7 to N10 from 80 to 40 fins, narrower band       gaincell-lane-tt-a2, gaincell-gs-ss-a2
a3    as a1, with R1 and R2 from 560 to 380 ohm to take back      gaincell-lane-tt-a3, gaincell-gs-ss-a3
      the gain
====  ==========================================================  =========================================

The lane bench at tt gives the figures below. The cell as committed is from the CI run of commit 38aa598.

=====================================  ==========  ==========  ==========  ==========
Figure at tt                           committed   a1          a2          a3
=====================================  ==========  ==========  ==========  ==========
trained CTLE code                      3           3           4           3
model's main cursor h0                 61.30 mV    95.75 mV    60.27 mV    67.20 mV
rms noise at the summer output         2.074 mV    2.572 mV    2.000 mV    2.066 mV
main cursor over noise                 29.56       37.22       30.13       32.53
first gain cell                        45.76%      48.40%      43.65%      44.00%
second gain cell                       16.26%      11.06%      17.01%      14.36%
summers                                20.60%      13.39%      22.15%      20.73%
CTLE                                   15.48%      24.26%      15.33%      18.72%
PRBS7 errors                           0           0           0           0
eye height                             102.42 mV   158.75 mV   99.99 mV    113.02 mV
model error                            0.46%       1.14%       0.51%       1.73%
=====================================  ==========  ==========  ==========  ==========

Every other lane row was met at tt in all three runs. The gainstage bench at ss gives the figures below. The committed cell was rerun from this branch (gaincell-gs-ss-a0) and matches the CI run.

=====================================  ==========  ==========  ==========  ==========
Figure at ss                           committed   a1          a2          a3
=====================================  ==========  ==========  ==========  ==========
gain (at least 7 dB)                   8.80 dB     12.91 dB    8.80 dB     9.72 dB
bandwidth (at least 8 GHz)             15.58 GHz   14.75 GHz   14.43 GHz   14.28 GHz
1 dB compression (at least 500 mVppd)  578 mVppd   577 mVppd   579 mVppd   378 mVppd
linear range                           440 mVppd   439 mVppd   440 mVppd   246 mVppd
tail headroom (at least 0)             3.40 mV     41.9 mV     3.40 mV     39.8 mV
offset loop gain (at least 20)         28.4        45.6        28.4        31.7
offset loop corner (at most 4 kHz)     0.98 kHz    1.55 kHz    0.98 kHz    1.09 kHz
linear headroom, worst code            4.59 dB     1.04 dB     (6.28 dB)   (2.07 dB)
linear margin, worst code              2.22 dB     -1.34 dB    (3.90 dB)   (-1.65 dB)
offset removed (at least 95%)          96.2%       none        none        none
=====================================  ==========  ==========  ==========  ==========

ngspice stopped with a segmentation fault (exit code -11) in the gainstage bench at ss of every variant, so signoff marked every row of these runs as not measured. The figures above were read from the runs' logs, up to the point where each stopped. In a1 it stopped after the PRBS7 runs of all eight codes, at the operating point with the 10 mV offset, so the offset removed was not measured. In a2 and a3 it stopped in the PRBS7 run of code 1, so the linear headroom and margin in parentheses are those of code 0 alone. The run of a2 was repeated (gaincell-gs-ss-a2, the first is in gaincell-gs-ss-a2-crash) and stopped at the same point, while the committed cell runs through from the same branch (gaincell-gs-ss-a0).

A1 raised the ratio by a quarter at tt, mostly through a main cursor 56% larger, while the noise rose by 24%. The stage gained 4.1 dB at ss, and its PRBS7 output reached 512 mVppd at code 7 against a linear range of 439 mVppd, so the linear headroom (2.56 dB at best) and the linear margin (0.17 dB at best) fail at every code.

A3 took back most of the gain (0.9 dB above the committed cell at ss). The smaller loads drop 58 mV less, which raises the gates of the output pair by as much, and the stage compresses at a smaller swing, most likely because the output pair leaves saturation earlier. Compression fell to 378 mVppd and the linear range to 246 mVppd at ss, so the margin failed at code 0 already. At tt the ratio rose to 32.53 with a main cursor 10% larger and the noise unchanged.

A2 narrows the stage and leaves its low-frequency figures unchanged. Being the only attempt that kept the linear range, it was also run at ss and ff. In the tables below, figures in parentheses are those of the committed cell from the CI run of commit 38aa598. The lane bench gives:

=====================================  ==================  ==================  ==================
Lane bench, a2 (committed cell)        tt                  ss                  ff
=====================================  ==================  ==================  ==================
trained CTLE code                      4 (3)               2 (2)               5 (5)
model's main cursor h0                 60.27 mV (61.30)    58.93 mV (59.99)    46.87 mV (47.23)
rms noise at the summer output         2.000 mV (2.074)    1.899 mV (1.943)    2.083 mV (2.179)
main cursor over noise                 30.13 (29.56)       31.03 (30.87)       22.50 (21.67)
eye height                             99.99 mV (102.42)   98.34 mV (100.60)   76.07 mV (76.94)
model error                            0.51% (0.46%)       1.28% (1.65%)       0.36% (0.02%)
=====================================  ==================  ==================  ==================

Every lane row other than ``main_cursor_over_noise`` was met at the three corners with no PRBS7 error (runs gaincell-lane-tt-a2, gaincell-lane-ss-a2 and gaincell-lane-ff-a2). The budget bench at ss (gaincell-budget-ss-a2) gives a vertical margin of 56.23 mV, against 58.07 mV for the committed cell. The gainstage bench gives:

=====================================  ==================  ==================  ==================
Gainstage bench, a2 (committed cell)   tt                  ss                  ff
=====================================  ==================  ==================  ==================
gain                                   10.53 dB (10.53)    8.80 dB (8.80)      11.19 dB (11.19)
bandwidth                              18.69 GHz (20.59)   14.43 GHz (15.58)   23.69 GHz (26.43)
1 dB compression                       625 mVppd (625)     579 mVppd (578)     650 mVppd (650)
tail headroom                          49.8 mV (49.8)      3.40 mV (3.40)      85.0 mV (85.0)
offset loop gain                       41.1 (41.1)         28.4 (28.4)         42.7 (42.7)
offset loop corner                     2.01 kHz (2.01)     0.98 kHz (0.98)     3.27 kHz (3.27)
offset removed                         97.4% (97.4%)       96.2% (96.2%)       97.5% (97.5%)
linear headroom, worst code            5.90 dB (5.78)      4.70 dB (4.59)      7.29 dB (7.28)
linear margin, worst code              4.34 dB (4.22)      2.32 dB (2.22)      1.90 dB (1.89)
varactor widening                      16.3% (28.1%)       12.5% (21.5%)       18.5% (32.2%)
=====================================  ==================  ==================  ==================

The figures at tt and ff are from ``signoff sim`` (gaincell-gs-tt-a2 and gaincell-gs-ff-a2). Those at ss are from a hand run of the deck that signoff wrote for gaincell-gs-ss-a2, with the line ``destroy $curplot`` at the end of the PRBS7 loop taken out (gaincell-diag-ss-a2). It then ran through all eight codes and every later analysis. The fault is thus tied to destroying the plot of each PRBS7 run before the next one, and it depends on the cell.

Outcome
-------

The cell is unchanged. A1 and a3 fail the linear headroom and the linear margin at ss. A2 raises the ratio at every corner, by 1.9%, 0.5% and 3.8% at tt, ss and ff, and meets every gated row of the lane, budget and gainstage benches in the runs above, those of the gainstage bench at ss in the hand run. The gainstage bench as committed, however, stops with a segmentation fault at ss on it, so signoff measures none of that bench's rows there. A2 also lowers the eye height by up to 2.4 mV and the varactor widening at every corner, and the widening, a stretch row that is only printed, drops below its 25% at tt and ff, where the committed cell meets it. Until the bench runs through on it, a2 cannot replace the committed cell, and ``main_cursor_over_noise`` stays on the pending list far below its 50.

Runs not made: the gainstage bench at tt and ff, the lane bench at ss and ff and the budget bench for a1 and a3, and a signoff run of the gainstage bench at ss on a2 that goes through.

A lower-noise cell at the same output swing needs a higher input-pair transconductance with the gain held by the feedback pair rather than by the loads, so that the first-stage nodes keep their 0.18 V drop. This was not tried.
