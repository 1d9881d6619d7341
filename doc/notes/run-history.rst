Run history
===========

The README gives the figures of the latest CI run. The figures of earlier runs that it once carried are kept here, each with the run that made it. The design failures behind these changes have notes of their own, named where they apply.

CI time
-------

Each CI run below is ``bash .ci/run`` on a clean clone of its commit, timed by ``/usr/bin/time`` around ``.ci/run`` on 8 cores.

.. list-table::
   :header-rows: 1

   * - CI run of
     - Wall time (s)
     - CPU time (s)
     - User (s)
     - System (s)
   * - 44aead9
     - 1496
     - 7379
     - 7273
     - 107
   * - f980ded
     - 2307
     - 11,865
     - not recorded
     - not recorded
   * - 651974d
     - 1715
     - 9,279
     - 9,059
     - 220
   * - 8fb52d5
     - 1760
     - 9,314
     - 9,096
     - 218
   * - 0d53b65
     - 1929
     - 10,676
     - 10,448
     - 228
   * - a6bf902
     - 2110
     - 11,424
     - 11,183
     - 241
   * - 5b2990b
     - 1904
     - 10,364
     - 10,146
     - 218

The CI run of 44aead9 spent 1224 s in the specification's benches, 216 s in the faults check and 40 s in the pytest tests. The CI run of f980ded was over both the 30 minutes and the 10,800 CPU seconds. Its dfe and demux decks at 1 ps steps and the two front-end faults on short benches of their own brought the CI run of 651974d inside both (note "CI over its CPU bound"). The CI run of 651974d came before the active integrator of the offset loop, the differential clk_buf, the reference changes and the signed tap 2, which the CI run of 8fb52d5 carries.

Lane CPU time
-------------

The lane bench's CPU time depends on what runs beside it. Its figures include the block simulations, the training and the noise analysis.

.. list-table::
   :header-rows: 1

   * - Run
     - tt (CPU s)
     - ss (CPU s)
     - ff (CPU s)
   * - CI run of 44aead9, with lighter benches beside it
     - 281
     - 270
     - 287
   * - CI run of f980ded, eight benches at once
     - 522
     - 469
     - 519
   * - CI run of 651974d
     - 462
     - 416
     - 470
   * - CI run of 8fb52d5
     - 418
     - 410
     - 465
   * - CI run of 0d53b65
     - 455.1
     - 412.2
     - 485.1
   * - CI run of 5b2990b
     - 472.6
     - 427.4
     - 486.1

Two runs of ``make crossings`` before the CI run of f980ded, with six lanes and up to four other simulations on 8 cores, gave 339 to 436 s a lane at the crossings.

Flow time
---------

The flow took 2666 s of wall time on four threads in the CI run of d23a095, 1661 s of it in detailed routing, when it ran beside the lanes. It took 832 s and 2598 CPU seconds in the CI run of 44aead9, and 1055 s in the CI run of f980ded, where its detailed route alone took 35 CPU minutes on four threads. In the CI run of 8fb52d5 it took 1015 s and 3079 CPU seconds, in that of 0d53b65 1058 s and 3,206 CPU seconds, starting 685 s after the first bench, and in that of 5b2990b 1039 s and 3,058 CPU seconds, starting 666 s after it. The five attempts to shorten it are in note "Flow run time".

Budget bench CPU time
---------------------

The whole budget bench took 290.6, 231.0 and 243.9 CPU seconds at tt, ss and ff in the CI run of f980ded, whose eight benches ran at once, 185.9, 186.3 and 219.3 s in the CI run of 8fb52d5, 221.0, 191.9 and 240.0 s in that of 0d53b65, and 208.4, 188.3 and 220.3 s in that of 5b2990b. The budget bench had been recorded at 91 s before the noise analyses, the longer pulse window and the slicer's closer search were added, and the run of that figure is not named in the record.

Lane energy
-----------

The lane took 0.7344 pJ/bit at tt in the CI run of f980ded, with the clk_buf of that time at 0.789 mA. The trim-only data references and the error references at a third of their current brought the lane to 0.6973 pJ/bit at tt (``signoff sim`` of ``lane`` at tt on commit e5e2fc4, note "Slicer references at reduced current"). The CI run of 8fb52d5 then gave 0.7059 pJ/bit. The differential clk_buf draws 0.885 mA there, and the summers 4.113 mA against 4.026 mA in the CI run of 44aead9, because tap 2, trained to -9, draws its unit sources. The active integrator of the offset loop saves 0.04 mA, a figure that the pending list of the CI run of 8fb52d5 gives without its run.

Data slicer offset
------------------

The block simulations put the data slicer's offset at -0.078, -0.150 and -0.154 mV at tt, ss and ff on the former reference in the CI run of 651974d. On the trim-only reference the CI run of 8fb52d5 gave 0.020, 0.150 and 0.030 mV. The grid search that came before the search of kalvex/slicer.py is in note "Slicer sensitivity search".

Main cursor over the noise
--------------------------

The model's main cursor over the rms noise at the summer output was 31.7, 30.9 and 23.7 at tt, ss and ff in the CI run of f980ded, and 31.3, 34.4 and 23.5 in the CI run of 8fb52d5, against 50. The attempts on the CTLE at the pad and on the first gain cell are in notes "CTLE input at the pad" and "Noise of the first gain cell".

Scanned eye at ss
-----------------

On the signed tap 2 alone the scan bench gave 0.24 steps at ss in a hand run (note "Scan bench with a signed tap 2"). The CI run of 8fb52d5, with every change together, gave 2.54 steps at ss.

Earlier design states
---------------------

Before the gain cells were degenerated, the stage's gain rose at data swing. The lane's h1 at tt was then 18 mV against the model's 1.5 mV, so tap 1 trained too low and the lane's eye peaked 12 ps late. The run of these figures is not named in the record, and note "Gain stage expansive at data swing" gives the cursors of that state.

The varactors' widening of the gain stage at tt, ss and ff is recorded in note "Varactor bandwidth widening". The first sizing gave 1.4%, 1.3% and 1.1%, and the 80-fin varactors before the gain cells' degeneration gave 24.8%, 20.3% and 27.4% (``signoff sim`` of ``gainstage`` at each corner), and 104-fin varactors peaked the response by 1.2 to 1.5 dB. Half of the gain cells' bias from the constant-gm core raised ss from 19.8% to 21.5% in hand runs of the gainstage bench (note "rx_bias constant-gm share for the gain cells"). The CI run of 8fb52d5 gave 28.1%, 21.6% and 32.4%.

The ``make wireload`` figures of the README and of doc/wireload.md are from hand runs on the cells of commit 44aead9. The crossed corners are from hand runs on commit 1f08344.
