Model agreement at 16 Gb/s
==========================

The ``lane16`` bench runs the ``lane`` bench at 16 Gb/s (``benches/lane.py --rate 16e9``): a UI of 62.5 ps, the bench clock at 8 GHz, and the block simulations, the model and the training at that rate. Its run at tt (``signoff sim build/lane16/kalvex.toml lane16 --corner tt``) made no error in 254 compared bits of PRBS7 and met the stretch row. The blocks that could limit the rate all kept margin.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - 12.5 Gb/s
     - 16 Gb/s
   * - errors in 254 compared bits
     - 0
     - 0
   * - lane eye at the summer output (mV)
     - 231.46
     - 142.79
   * - model eye on the same bits, codes and phase (mV)
     - 261.2
     - 200.42
   * - model eye against the lane's
     - 12.87%
     - 40.36%
   * - trained CTLE code, tap 1, tap 2, data level
     - 5, 0, 0, 53
     - 4, 10, 0, 46
   * - first-tap loop, 15 mV overdrive
     - 40.47 ps (0.51 UI)
     - 40.73 ps (0.65 UI)
   * - slicer sensitivity, read a UI less 5 ps after the edge
     - 0.025 mV
     - 0.55 mV
   * - ``ck0_edges_to_ckdiv``, ``latency_bits``, misplaced error bits
     - 3, 15, 0
     - 3, 22, 0

The 12.5 Gb/s figures are those of the CI run. The first-tap loop at 16 Gb/s is from a copy of the ``dfe`` bench with its clock at 8 GHz and its pattern and measure times scaled to match, run at tt beside the unchanged bench (``signoff sim build/lane16/kalvex.toml dfe16 --corner tt``, and ``dfe`` for the unchanged deck). The CTLE code of the widest eye, 4, lies inside the code range. The divider and both demuxes at 2 GHz kept every error bit with its data bit.

Cause
-----

The model's eye stands 40.36% above the lane's at 16 Gb/s, twice the specification's 20% for the 12.5 Gb/s row (no row holds the agreement at 16 Gb/s). The ``ck0`` and ``ck180`` edges of the lane fall within 0.5 ps of the instants that the bench aims at. A least-squares fit of the lane's samples at those edges to the bits sent gives the lane's own cursors. They match the model's pulse response taken 8 ps before the model's best phase, to 0.59 mV rms over 16 cursors. The same fit on the CI run at 12.5 Gb/s matches the model 9 ps early, to 1.81 mV rms. With PRBS data the lane's summer output therefore looks 8 to 9 ps late against the pulse responses of the block simulations at both rates (``model_phase_offset`` on the pending list).

.. list-table::
   :header-rows: 1

   * - Cursor at tt, 16 Gb/s, taps included (mV)
     - h(-1)
     - h0
     - h1
     - h2
   * - lane, fitted
     - 11.5
     - 133.4
     - 17.0
     - -7.5
   * - model at its best phase
     - 19.6
     - 142.1
     - -0.7
     - -8.9
   * - model 8 ps earlier
     - 11.2
     - 133.8
     - 16.6
     - -9.3

The 16 Gb/s pulse falls more steeply about the sampling phase, so the same lag costs more. The model's eye 8 ps early is 177.4 mV at 16 Gb/s (200.4 mV at its best phase) and 235.1 mV at 12.5 Gb/s (261.2 mV). The rest of the gap at 16 Gb/s is in the lane's samples that no linear cursor set reproduces: the fit leaves 8.6 mV rms and 23.0 mV at most at 16 Gb/s, against 4.2 and 12.7 mV at 12.5 Gb/s. A term in the product of the bit and its two predecessors (4.1 mV) takes the rms to 7.6 mV.

The lag is not in the lane's linear path. These runs were made by hand at tt on copies of the decks. One bit of either sign through the whole transistor lane, taps at zero and clocks running, gives cursors at the sampling edges within 0.34 mV rms of the model's at its own phase (best fit 0.5 ps late), and the block simulations' pulse deck changed by hand moved the cursors by 0.6 mV at most.

.. list-table::
   :header-rows: 1

   * - Run at tt, 16 Gb/s, CTLE code 4
     - h(-1), h0, h1 against the model's at its phase
   * - one bit through the whole lane, half the difference of a positive and a negative bit
     - within 1.0 mV
   * - pulse deck with all four slicers clocked by ``clk_buf`` from the 8 GHz bench clock, same difference
     - within 0.6 mV
   * - pulse deck with the lane's routes on the bias nets
     - within 0.4 mV
   * - tap 1 inputs switched rail to rail at code 0, summer loaded as in the pulse deck
     - 2.5 mV 10 ps after the gate edge, under 0.1 mV from 20 ps on

The lag appears with PRBS data only, and it depends on the data's amplitude. The lane was run again on the same bits, codes and clock delay with both taps at zero and the transmitter scaled, and fitted as above. The cursors below are per unit of the transmitter's 450 mVppd.

.. list-table::
   :header-rows: 1

   * - Transmitter scale
     - h(-1) (mV)
     - h0 (mV)
     - h1 (mV)
     - h2 (mV)
     - Model shift of best fit
     - Fit residual, rms (mV)
   * - model at its phase
     - 19.6
     - 142.1
     - 12.3
     - -8.9
     - (reference)
     - (reference)
   * - 0.25
     - 21.2
     - 102.2
     - 13.0
     - -11.0
     - none fits (9.2 mV rms)
     - 2.96
   * - 0.5
     - 24.5
     - 127.7
     - 31.4
     - -16.0
     - none fits (4.3 mV rms)
     - 6.38
   * - 1
     - 11.7
     - 133.4
     - 29.7
     - -7.7
     - -8 ps (0.59 mV rms)
     - 8.69

At a quarter of the swing the side cursors agree with the model's within 2.1 mV per unit and the main cursor falls 10 mV short at that swing (40 mV per unit), while at full swing the whole set looks 8 ps late. The error slicer's threshold does not take part (code 6 and code 63 at a quarter of the swing gave the same cursors to 0.1 mV). The tap itself is in place at each sampling edge when it is used. At code 10 its full-swing step of 26.4 mV is within 1.3 mV 20 ps after its gate edge, and in the ``dfe`` copy at 8 GHz it reaches 90% 4.9 ps after the slicer outputs, 21.8 ps before the next edge. The large-signal effect behind the lag was not found in these runs.

Fix
---

None. The row at 16 Gb/s is a stretch row and is met, and no circuit was changed for it. The model's pulse responses are right for one bit, so the model picks the CTLE code and phase from a response that the lane follows only at small swings. The lane's own eye, read from its stored summer outputs, is highest within 2.5 ps of the sampling edge (142.8 mV at the edge, 141.7 and 140.5 mV 2.5 ps before and after it).

The figures above come from the gain cells of the first sizing. With the resized gain cells (note "Varactor bandwidth widening"), the ``lane16`` bench of the CI run of commit 64adb35 made no error in 254 compared bits at tt, with a lane eye of 164.03 mV against the model's 191.56 mV, an agreement of 16.78%, at CTLE code 4 and tap 1 at 14.
