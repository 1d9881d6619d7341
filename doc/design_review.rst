Design review
=============

The architecture was reviewed before any circuit was drawn, by readers who had only the specification and the plan, and a second reading of the plan followed. The table keeps each finding that held, the fix that the architecture now carries, and the bench, row or logic case that exercises it. A finding whose part is not built yet names the part and stands on the pending list until that part lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The operating point charges the 10 µs AC coupling and the offset loop to the transmitter's first bit, so every later bit reaches the slicer about 190 mV off and half the compared bits fail.
     - high
     - The bench transmitter holds zero differential through the operating point and starts the pattern 2 ns later.
     - ``lane`` bench; ``tests/test_lane_bench.py`` checks that the transmitter is at zero differential at time zero.
   * - R2
     - A fixed bias current against ±20% resistors moves every I·R product, so the 3.0 mV threshold step leaves 2.7 to 3.3 mV at ss and ff.
     - high
     - ``rx_bias`` makes each swing-defining current as vbg across a replica resistor.
     - ``threshold`` and ``gainstage`` rows at ss and ff (benches pending).
   * - R3
     - A 200 mV headroom rule saturated every stage at 400 mVppd, below the 500 mVppd compression row.
     - high
     - The last gain cell and the summers run with I·R of 320 to 340 mV and common modes near 0.50 V.
     - ``gainstage`` compression row at every corner, with each tail device's headroom printed.
   * - R4
     - A bare subtracting pair into the CTLE load gives an offset-loop gain below 0.7.
     - high
     - A DC amplifier in the loop, after section 2.3 of the limiting-amplifier reference, for a loop gain of at least 20.
     - ``gainstage`` bench printing the loop gain and the output offset for a 10 mV input offset.
   * - R5
     - The wander allowance counted one edge of the eye and added the two high-passes in quadrature, so a 20 kHz loop costs about 1.6 mV.
     - high
     - The loop's closed-loop corner stays below 4 kHz at every corner, and the ``wander`` row counts only what the loop adds.
     - ``wander`` row of the ``budget`` bench (model pending).
   * - R6
     - Shorting the summer inputs during calibration leaked data at ±21 to ±38 mV, and the trims never saw the offsets before the summer.
     - high
     - ``cal`` steers the CTLE current into a dummy pair at the input common mode, so no signal passes and the offset loop keeps running.
     - CTLE design deck printing the data left at its output during ``cal``; ``logic`` case with data present during calibration (logic pending).
   * - R7
     - Two free-running dividers paired error bits with the wrong data bits in three power-ups of four.
     - high
     - One ``clk_div`` with a reset clocks both demuxes and the logic.
     - ``lane`` bench rows ``error_alignment`` (no error-slicer one on a data zero) and ``error_alignment_teeth`` (enough ones for the check to fail). The bench sets the error threshold at half the data level, where every one fires the error slicer and no zero can.
   * - R8
     - A 14 dB channel with a one-stage CTLE leaves about 40 mV beyond tap 2, and tap 2 sat at 87% of a 5-bit range.
     - medium
     - The budget carries 40 mV of residual ISI, and both taps have 6 bits covering 1.5 times their expected cursor.
     - ``lane`` bench prints the cursors and the tap codes it chose; ``budget`` bench pending.
   * - R9
     - The CPU budget left out ``lane16``, the flow and the logic benches, and a full 128-step scan takes about 3 minutes a corner.
     - medium
     - The scan steps outward from the centre and stops two codes past the first miss. A CI run is budgeted at about 100 CPU minutes.
     - CI's recorded run time: about 23 minutes on 8 cores with the lane, channel, termination and gainstage benches, the lane taking 14 to 21 CPU minutes a corner. The benches still to come are not counted.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Setting ``cal`` swaps the CTLE's input pair for the dummy pair, whose own mismatch steps the offset at the slicer by several mV. The offset loop removes the step with a time constant of 64 to 92 µs, while a trim search ends in about 21 µs, so the trims absorb a step that later goes away.
     - high
     - The sequencer waits five of the slowest loop time constants (0.5 ms) after setting ``cal`` and again after releasing it, and the model used by the logic bench carries the offset step and the loop's settling.
     - ``logic`` case with the offset step (logic and model pending).
   * - S2
     - No launch edge was defined between the demux outputs and the logic, so the deserializer could capture mixed words.
     - high
     - ``dout`` and ``eout`` change on the falling edge of ``ckdiv`` and are captured on its rising edge. The flow's input delays are to come from the transistor demux at each corner.
     - ``lane`` bench captures the words on the rising edge of ``ckdiv`` and compares them; flow constraints pending.
   * - S3
     - Trim polarity was undefined, so a calibration search could run to the wrong end and flag a good slicer.
     - high
     - A positive threshold raises the slicer's decision point (fewer ones). ``trim5`` is the sign (set for a negative trim) and ``thr_neg`` the threshold's sign. The model is to take signed trim weights from the slicer simulation.
     - ``slicer_ref`` design deck prints the reference for both signs; ``logic`` case with offsets of both signs (logic pending).
