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
     - ``threshold`` and ``gainstage`` rows at ss and ff.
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
     - ``wander`` row of the ``budget`` bench.
   * - R6
     - Shorting the summer inputs during calibration leaked data at ±21 to ±38 mV, and the trims never saw the offsets before the summer.
     - high
     - ``cal`` steers the CTLE current into a dummy pair at the input common mode, so no signal passes and the offset loop keeps running.
     - CTLE design deck printing the data left at its output during ``cal``; the block simulations measure the share that leaks (``cal_leak``); ``logic`` case ``cal_leak``.
   * - R7
     - Two free-running dividers paired error bits with the wrong data bits in three power-ups of four.
     - high
     - One ``clk_div`` with a reset clocks both demuxes and the logic.
     - ``lane`` bench rows ``error_alignment`` (no error-slicer one on a data zero) and ``error_alignment_teeth`` (enough ones for the check to fail). The bench sets the error threshold at half the data level, where every one fires the error slicer and no zero can.
   * - R8
     - A 14 dB channel with a one-stage CTLE leaves about 40 mV beyond tap 2, and tap 2 sat at 87% of a 5-bit range.
     - medium
     - The budget carries 40 mV of residual ISI, and both taps have 6 bits covering 1.5 times their expected cursor.
     - ``budget`` bench prints the cursors and the tap codes against their range; ``lane`` prints the trained codes.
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
     - The sequencer waits five of the slowest loop time constants (1.8 ms at the 0.45 kHz corner of the slow corner) after setting ``cal`` and again after releasing it, and the model used by the logic bench carries the offset step and the loop's settling.
     - ``logic`` case ``cal_step``. The block simulations found the settling slower than the small-signal loop (a jump of 8.8 to 16.3 mV decaying with 229 to 541 µs), so the wait is now 1.8 ms, a register whose reset value is that figure, and the model carries the jump.
   * - S2
     - No launch edge was defined between the demux outputs and the logic, so the deserializer could capture mixed words.
     - high
     - ``dout`` and ``eout`` change on the falling edge of ``ckdiv`` and are captured on its rising edge. The flow's input delays are to come from the transistor demux at each corner.
     - ``lane`` bench captures the words on the rising edge of ``ckdiv`` and compares them; the flow's constraints are not built yet (``flow_input_delays``).
   * - S3
     - Trim polarity was undefined, so a calibration search could run to the wrong end and flag a good slicer.
     - high
     - A positive threshold raises the slicer's decision point (fewer ones). ``trim5`` is the sign (set for a negative trim) and ``thr_neg`` the threshold's sign. The model is to take signed trim weights from the slicer simulation.
     - ``slicer_ref`` design deck prints the reference for both signs; ``logic`` case ``offsets_both_signs``.

Review of the first lane
------------------------

The lane that first carried PRBS7 at tt, ss and ff was read again as a design review: every leaf cell's netlist, the levels above it, the benches and their run folders, and one CI run. The table keeps its findings and what the design does about each. A finding whose repair is not complete stands on the pending list under the key named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The gain-stage bench loaded each output with an eighth of the real summers and slicers, from an ideal bias and a fixed input. With the real load at ss the bandwidth fell from 34.7 to 28.1 GHz and the gain to 7.11 dB.
     - high
     - The bench drives the stage through ``rx_term`` and ``ctle`` from a 50 Ω source, biases it from ``rx_bias`` and loads each output with two ``dfe_half`` levels as the lane wires them. The gain cell's feedback tail went from 40 to 34 fins, for 8.2 dB at ss.
     - ``gainstage`` rows ``gain``, ``bandwidth`` and ``compression`` at every corner; the crossed corners by hand.
   * - L2
     - Each data slicer output carries about 27 fF, and the first-tap loop took about 95 ps at ss against 80 ps.
     - high
     - The StrongARM's output stage was resized (48-fin pull-ups and 32-fin pull-downs driven from buffered set and reset nodes), and its design deck carries the real load.
     - ``dfe`` bench, ``tap1_loop`` row at every corner (0.82 UI at ss). The StrongARM alone is still slower than its own 35 ps plan (``strongarm_speed_ss``).
   * - L3
     - Each slicer's offset sigma is about 11 mV while the trim spans ±31 mV, so a 20-seed run of four slicers puts one out of range about a third of the time.
     - high
     - The trim step of ``slicer_ref`` is about 2 mV at the slicer input (±63 mV). The measured offset sigma is 14 mV.
     - ``slicer`` bench, 20 seeds at every corner: rows ``residual_offset``, ``mismatch_samples`` and the project's own ``trim_out_of_range``.
   * - L4
     - The summer was 1 dB compressed at about 300 mVppd, because the cleared tap current spent half of its I·R.
     - high
     - Cleared tap current goes to the supply instead of the loads, tap 2 covers 1.5 times its cursor (about 0.62 mV a step), and the main pair and tails were widened. The summer deck gives its 1 dB point at 500 to 504 mVppd.
     - summer design deck at every corner and crossing; ``model_agreement`` in the ``lane`` bench. Both taps at full scale still push the main pair out of saturation (``summer_main_pair_taps``).
   * - L5
     - The varactors sit on a node that does not set the bandwidth, so they widen it by about 1.4%.
     - medium
     - The gain cells were resized so that the first-stage node sets the bandwidth and the output pair's transconductance stands well above the other conductances, with 80-fin varactors that cancel about a quarter of that node. Against cells with no varactors they widen the stage by 24.8%, 20.3% and 27.4% at tt, ss and ff; 104 fins peaked the response by 1.2 to 1.5 dB (doc/notes/gain_cell-varactor-widening.rst).
     - ``varactor_widening`` (stretch), printed by the ``gainstage`` bench, whose bare response now cuts the varactors' junctions too; still short of 25% at tt and ss (``varactor_widening_stretch``).
   * - L6
     - The offset loop's gain and corner and each tail's headroom were printed but gated nothing.
     - medium
     - The project's own rows ``offset_loop_gain`` (at least 20), ``offset_loop_corner`` (below 4 kHz) and ``tail_headroom`` (at least 0).
     - ``gainstage`` bench at every corner.
   * - L7
     - The offset loop's gain came from weak-inversion stages whose gain fell with temperature, which forced 100 MΩ and 88 pF per side.
     - medium
     - The DC amplifier's gain is set by a fin ratio of diode and common-mode loads (43 to 44 dB at every corner), and the low-pass is 56 MΩ and 60 pF per side. The gain cells' own temperature coefficient still spreads the loop gain from 28 to 42.
     - ``gainstage`` own rows at every corner; crossed corners by hand (23 to 50).
   * - L8
     - The lane's codes came from its own estimate, tap 2 was 0 at every corner, and the taps have no sign for a negative cursor.
     - high
     - The ``lane`` bench trains its codes with the logic on the model of its corner (offset calibration, then sign-sign LMS) and samples at the model's best phase. Tap 1 rests at code 0 where its cursor is negative. Tap 2 now takes either sign through a static swap of its decision (``tap2_neg``), so a negative h2 is cancelled (doc/notes/dfe-tap2-sign.rst).
     - ``lane`` bench prints the trained codes, ``model_error_pct`` and ``h2_left_mv`` (own row ``h2_cancelled``); ``logic`` cases ``wrong_sign_cursor`` and ``negative_second_cursor``.
   * - L9
     - The lane reported a constant 254 bits, and its eye, misplaced-error and energy steps had no tests.
     - medium
     - The bench counts the bits compared. The three steps are measurement functions with known-answer tests.
     - pytest (tests/test_measure.py).
   * - L10
     - The divider's reset needs three running ck0 edges, so logic clocked from ckdiv cannot release it.
     - medium
     - The bench releases rstb with the clock running, and the logic takes its own reset through synchronizers on ckdiv and on its word clock.
     - ``lane`` prints the first ckdiv edge after rstb and the ck0 edges before it; ``reset`` bench in Icarus.
   * - L11
     - The lane cost 14 to 21 CPU minutes a corner.
     - medium
     - Source stepping starts the operating point (29 s to 2 s) and the tail is shorter. The bench clock's trapezoid corners were breakpoints that cut the time step to about 1e-16 s four times a period and made more than half of the lane's time points; a sine clock and transmitter points only at edges halved the transient. A corner then took 590 to 657 CPU s in hand runs, against 480 s (doc/notes/lane-cpu-time.rst).
     - ``lane`` prints ``cpu_seconds_per_bit``, ``cpu_seconds`` and its parts. In the CI run of 44aead9 the lane took 281, 270 and 287 CPU seconds at tt, ss and ff, and in that of f980ded, with heavier benches beside it, 522, 469 and 519 s, so the 8 minutes planned hold only on a lightly loaded machine.
   * - L12
     - ``clk_buf`` comments gave sizes that are not drawn, and the model had no even-odd clock spacing.
     - low
     - Comments mended. The block simulations measure the ck0 to ck180 spacing, and the model samples the odd half at that spacing.
     - ``budget`` and ``scan`` benches print ``clock_spacing_ps``.
   * - L13
     - The flops' dynamic nodes float while the clock stands still, so the lane needs 10 GΩ shunts and a 100 µV tolerance.
     - medium
     - Three keeper sets were tried, and none let the lane's operating point converge without the shunts. ``clk_div`` and both demuxes now use static master-slave flops with clocked feedback, and the lane converges by source stepping in 1.2 to 2.8 CPU seconds with no shunt and no tolerance option. The lane has 23% more devices and its transient takes about 31% more CPU time (doc/notes/demux-flop-keepers.rst).
     - ``lane`` at every corner, whose decks carry no rshunt option; ``dfe`` bench.

Findings of the trained lane
----------------------------

Training the lane with the logic on the model exposed faults that the reviews had not found. They are kept here in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The plan's unity-gain summer after a gain stage of 10 to 11 dB put the main cursor at 248 mV at tt and ff, beyond the threshold DAC's 63 steps of 3 mV, so the data level pinned at code 63 and the taps lost their reference.
     - high
     - The summer's degeneration sets its gain to about 0.66 with the loads, output common mode and tap step unchanged. Lowering the loads instead raised the common mode and cut the threshold step to 2.55 mV (doc/notes/summer-threshold-range.rst).
     - ``lane`` and ``budget`` print the trained level and ``level_full_scale``; ``threshold`` rows at every corner; ``logic`` keeps the case ``large_main_cursor`` as a listed miss.
   * - T2
     - The scan read each sign's edge as its last clean code, which lies on average 0.7 steps inside the model's edge at 1e-5, so the height read 1.3 to 1.6 steps low and exceeded two steps at a corner with a chance of 0.25 to 0.43.
     - high
     - The scan reports the misses of the first missed code and the two codes past it, and the bench fits the miss rate's exponential rise over those codes and four clean ones to find where it reaches 1e-5.
     - ``scan`` rows at every corner; ``logic`` case ``scan_stop_rule`` checks the reported counts; pytest on the fit; benches/scan_odds.py gives the chance of a miss from a scan run.
   * - T3
     - The model took the threshold and trim steps as refp - refn, while the StrongARM's reference pair passes 0.86 to 0.90 of it, so the model's steps were about 10% high.
     - medium
     - The block simulations find the slicer's decision points at the full-scale codes of both DACs, as the ``threshold`` bench does (doc/notes/model-reference-ratio.rst).
     - ``budget`` prints ``threshold_ratio`` and ``trim_ratio``; pytest on the step arithmetic.
   * - T4
     - The budget took its tap codes as the cursors over the tap steps, clipped at zero, so a tap fed back the wrong way showed only its uncancelled cursor, while sign-sign LMS drives such a tap to full scale.
     - medium
     - The ``budget`` bench trains the codes with the logic on the model, as the lane does (doc/notes/budget-trained-codes.rst).
     - ``budget`` prints the trained codes.
   * - T5
     - The block simulations took the pulse responses with one summer on the gain stage, while the lane carries both DFE halves and their routes, so the model's pulses were early and tall. Once the lane sampled where it aimed, the model's eye stood 20.02% above the lane's at tt.
     - high
     - Both summers, their slicers and the lane's routes load the gain stage in the pulse and offset-loop simulations (doc/notes/model-pulse-load.rst). The lane's eye still peaks about 10 ps after the model's best phase at tt.
     - ``model_agreement`` and the own rows ``model_agreement_close`` and ``eye_peak_phase`` at every corner (the lane's eye peaks -1, -1 and +1 ps from the model's phase at tt, ss and ff, ``signoff sim`` of ``lane``).
   * - T6
     - Offset calibration counted each slicer at the other half's positions, so trim searches ran to a rail.
     - high
     - ``offset_cal`` reads the demux's order (doc/notes/logic-offset-cal-demux-order.rst).
     - Own row ``demux_positions``, 0 at every corner (CI run of 5b2990b); ``logic`` case ``offsets_both_signs``.

Doubled wire loads
------------------

Running the lane and the benches with every wire load doubled, as the layout step of this IP, exposed these faults.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - ``clk_buf``'s receivers settled over about 3.6 ns at ss and its drivers could not swing ck0 fully, so ck0 drifted by up to 39 ps after the lane bench read its arrival, ck0 was high 38.5% of the period at doubled loads, and the lane made 122 errors there.
     - high
     - Smaller coupling capacitors and feedback resistors, a balanced second stage and larger drivers settle the buffer within 0.5 ns. The lane bench reads ck0's arrival from four settled edges and fails if they spread by more than 1 ps (doc/notes/clk_buf-settling.rst).
     - ``lane`` prints ``ck0_arrival_spread_ps``; ``wireload`` bench at ss.
   * - W2
     - At doubled loads the first-tap loop took 88.2 ps at ss, 1.10 UI, and the ``dfe`` bench's first transients ended before ck0 had started.
     - high
     - The StrongARM's output drivers and set and reset inverters were doubled, which gives 0.989 UI at doubled loads and 0.777 UI at wirescale 1 at ss, and the bench's transients were lengthened (doc/notes/strongarm-wireload-loop.rst).
     - ``dfe`` bench at every corner; ``make wireload`` at ss.

Review of the trained lane
--------------------------

The lane that trains itself and meets every locked row but the flow's was read again as a design review: every leaf cell's netlist, the levels, the lane's run folders at tt, ss and ff, the RTL with its cases, the flow scripts and notes, and the model with the training and measurement code, over one clean-clone CI run. Block decks were re-run by hand where a finding needed a figure. The table keeps its findings and what the design does about each, and a finding whose repair is not built yet stands on the pending list under the key named in its last column. The findings are numbered D so that they stand apart from the project's own T and W findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Every path from ``deser``'s word into a word register had one ckdiv period (640 ps), and the worst took 103 cells and 4.87 ns at the slow corner (the ``lms`` vote chain into its 20-bit add and compare). The platform's adder map built ripple chains, all 1,300 flops were asynchronous-reset flops (127 ps clock to Q, a third of the area), and the two clock trees made hold checks that can never occur.
     - high
     - Every flop runs on ckdiv. The word logic runs on gated copies of ckdiv (the kit's integrated clock gate, one per module) that pulse only on the edges that raise ckword, and ``deser`` loads its word on those same edges, so the paths between word registers are two-cycle paths in the constraints. Votes, ones and misses are counted into registers and summed in the next word, the accumulators are compared in the word after, codes step from registered flags, settings and counts are no wider than their use, and only the synchronizers, ``deser``, the sequencer and the output codes keep an asynchronous reset. The flow's adder map is switched off so that yosys and abc build fast adders.
     - the flow bench in CI (route violations, setup and hold slack at the slow and fast corners, wall time, cells, flops and the worst path's depth), and the constraints bench's period rows with the planted fault ``flow_period``. The flow still takes more than 15 minutes on four threads, and five recorded attempts to shorten it are in doc/notes/flow-run-time.rst, so its time stays pending as ``ci_time``.
   * - D2
     - ``prbs`` keeps one history for both orders and never reseeds it. A switch from PRBS31 to PRBS7 at a word whose bits 30 to 24 are zero (about 1% of words, and the first after reset) leaves the generator at zero until reset, and the checker never locks.
     - high
     - Every write of the PRBS control and every clear loads the generator with all ones.
     - ``logic`` case ``prbs_order_switch``, which failed on the RTL of 35a37e0 (the checker never locked within 512 words) and passes with the repair
   * - D3
     - The bit count saturates after 0.34 s while the error count runs on, and words seen while unlocked are neither counted nor flagged, so a slip relocks and leaves no trace.
     - medium
     - The bit count is 48 bits wide, a read of the error count copies the bit count so that both are read as one instant, the error count stops when the bit count saturates, and bit 9 of ``STATUS`` records a lost lock until the next clear.
     - ``logic`` cases ``prbs_counts_latched``, ``prbs_bits_saturate`` and ``prbs_bit_slip``. On the RTL of 35a37e0 they failed with the bit count read live, errors counted past the saturated 32-bit count, and no trace of the relock.
   * - D4
     - Loop settings are used live and never range-checked. ``LMS_SETTLE`` at 0 reports settled within three words with the taps at 0, ``LMS_STEP`` at 0 runs tap 1, tap 2 and the level to 27, 48 and 42 in 200 words of random data, and a lower ``CAL_WINDOW`` written during a trial compares a long count with the new half.
     - medium
     - ``lms`` copies its step and settling window, ``offset_cal`` its window and ``margin_scan`` its bits a step when they start. A step of 0 is raised to 1, the trim and scan windows to 16 words, and the settling window to 16 words and four steps, because a 16-word window with the case's step of 32 still settled at once with the taps at 2 and 1.
     - ``logic`` cases ``lms_step_zero``, ``lms_settle_zero`` and ``cal_window_write``. On the RTL of 35a37e0 the first two failed (the loop's step stayed 0, and the loop settled with the taps at 0 and the level at 16). The first converged within two codes there and on the RTL of 922d9cc, whose compare of a zero step already moves a code on the sign of each vote total, so only its check of the loop's copy fails there. ``cal_window_write`` passes on 35a37e0, whose windows are latched, and failed on the RTL of 922d9cc, where the live window left trim ``do`` at 24 against 21.90.
   * - D5
     - With no data ones no code moves, so ADAPT reports READY on a dead input (all-zero words settle by 8,300 words with the taps at 0 and the level at 16), and a line stuck high drives every code to 63 and settles.
     - medium
     - A settling window is judged only when an eighth or more of its bits were data ones and an eighth or more zeros, and the error slicer fired on 10 to 90% of the ones. Otherwise bit 10 of ``STATUS`` is set and the window cannot settle the loop, so the bring-up ends at ``ADAPT_TIMEOUT``.
     - ``logic`` cases ``input_stuck_low`` and ``input_stuck_high``, which both reported ``READY`` on the RTL of 35a37e0
   * - D6
     - The gain stage runs at its 1 dB compression point on data, with 650 mVppd out at tt against a 1 dB point of 652 mVppd and the second cell limiting near ±330 mV. The model superposes a pulse taken on an idle line, so its cursors are wrong at data swing. A least-squares fit to a PRBS7 run of the same deck at tt gives h(-1), h0, h1 and h2 of 2.3, 157.5, 18.5 and -3.9 mV, against the model's 11.2, 158.2, 1.5 and -6.9 mV. Tap 1 trains to 2 where 14 would open the eye from 236 to 268 mV, the model's best phase is 10 ps early, and at 16 Gb/s the model is 16.8% high.
     - high
     - The gain stage was found expansive rather than compressed: its feedback pair saturated within ±40 mV of cell output, so its incremental gain rose from 3.4 to 8.5 before the output pair compressed. Both pairs that feed the first-stage node are now degenerated on split tails (doc/notes/gain_cell-expansion.rst), and the CTLE's input tap halves the swing. With the chain linear at the lane's swing, the model keeps the cursors of one pulse on an idle line, and own rows hold them to the lane's, so cursors from PRBS runs of the block deck are not built.
     - ``gainstage`` rows ``gainstage_linear_headroom`` (4.6, 3.5 and 7.3 dB below the compression point at tt, ss and ff) and ``gainstage_linear_margin`` (the ±1 dB range 3.1, 1.2 and 1.9 dB above the PRBS7 output, ``signoff sim`` of ``gainstage`` at each corner on commit 94db0f7). Own rows ``cursor_agreement``, ``eye_peak_phase`` and ``model_agreement_close`` at every corner and ``lane16_model_agreement`` at tt: the largest gap between the lane's least-squares h(-1), h0 and h1 and the model's is 1.27, 0.52 and 0.29 mV at tt, ss and ff, the lane's eye peaks -1, -1 and +1 ps from the model's phase, and the model's eye is within 1.75%, 1.54% and 0.22% of the lane's, and 3.00% at 16 Gb/s (``signoff sim`` of ``lane`` at each corner and ``lane16`` at tt).
   * - D7
     - The CTLE's tails leave saturation at ss (127.7 mV across them against 129.6 mV needed), and their output resistance of 520 to 810 Ω, below R3/2, swamps the degeneration. Code 7 peaks 9.0, 12.3 and 14.2 dB at ss, tt and ff against about 21 dB with ideal tails. At ss the whole code range moves the DC gain by 1.2 dB, and h1 stays above 26 mV at every code.
     - high
     - The CTLE takes half the pad swing at a tap of the termination's 50 Ω legs, the centre tap moved to 0.86 of VDD, the degeneration is one 1.0 kΩ resistor, under a third of the tails' output resistance, and the code switches only capacitors, so every code has the same DC gain. Three earlier attempts (the centre tap alone, stacked tails, a 1.4 kΩ resistor) are in doc/notes/ctle-tail-headroom.rst.
     - ``ctle`` bench, rows ``ctle_tail_headroom`` (90, 45 and 129 mV at tt, ss and ff) and ``ctle_peaking_gap`` (code 7 peaks 1.9, 2.4 and 1.8 dB below the ideal-tail copy); ``return_loss`` stays met (-16.5, -13.4 and -16.3 dB, hand runs of the termination bench)
   * - D8
     - The offset loop's 56 MΩ and 60 pF per side cannot be built. A 60 pF MOS capacitor would leak 0.16 to 0.4 µA, which is volts across 56 MΩ, and 56 MΩ is about 100,000 squares of resistor. The loop and wander rows rest on these ideal values.
     - medium
     - The low-pass is an active integrator: 2 MΩ into the inputs of a two-stage amplifier with 10 pF Miller capacitors per side, whose outputs drive the subtracting pair. The largest resistor is 2 MΩ and the largest capacitor 10 pF, and the loop holds 22 pF and 8.0 MΩ in all, about 2,700 µm² at the kit's MOS density under the capacitors' own bias and 500 Ω a square (doc/notes/doc-unbuildable-filter.rst). A first integrator round three stages oscillated, and the second stage's load was changed twice for loop gain (doc/notes/doc-integrator-oscillation.rst, doc/notes/doc-integrator-loop-gain.rst).
     - ``offset_loop`` rows ``offset_loop_gain`` (55.3, 33.7 and 55.6 at tt, ss and ff), ``offset_loop_corner`` (1.78, 0.96 and 3.07 kHz) and ``offset_removed`` (98.0%, 96.6% and 98.1%), with the bench's figures ``largest_capacitor_pf``, ``largest_resistor_mohm`` and ``loop_area_um2``; every ``gainstage`` row as before; ``wander`` 0.034 mV at ss (``signoff sim`` of each bench at each corner, ``budget`` at ss). The planted fault ``doc_degeneration`` (R9 at 40 kΩ) drops the loop gain to 11.4, 7.1 and 10.9. The lane at tt made 0 errors in 254 bits with an inner eye of 104.9 mV and the model within 2.02% of it (``signoff sim`` of ``lane`` at tt).
   * - D9
     - Each summer sends its cleared tap current to the supply, 1.76 mA in the two, which is 12% of the lane and 0.099 pJ/bit at tt. Tap 2 rests at 0, so its 0.63 mA is always spent, and the data slicers' threshold DACs are tied off but still biased (about 113 µA each).
     - medium
     - Each tap DAC switches its cleared unit sources off (doc/notes/summer-gain-and-current.rst). The data slicers take their reference from ``slicer_trim``, the trim DAC of ``slicer_ref`` alone on a 3.66 kΩ pair at half the unit current, with a common resistor that holds the common mode. The error references keep both DACs on a 5.49 kΩ pair at a third of the unit current, with a common resistor in place of the common-mode sinks, and the branch of ``rx_bias`` that biases the references is halved. The four references draw 0.23 mA against 0.88 mA, and the summers and the tap-1 loop are unchanged (doc/notes/slicer_ref-reduced-current.rst).
     - own row ``energy_close`` (at most 0.70 pJ/bit at tt) on the ``lane`` bench: 0.6973 pJ/bit against 0.7344, with a 104.5 mV eye, 0 errors and every other lane row as before, and 0.5712 and 0.9061 pJ/bit at ss and ff with the eyes there unchanged (``signoff sim`` of ``lane`` at each corner on commit e5e2fc4); at slow with passives low the eye fell from 40.18 to 38.77 mV against the same run on 651974d, which stands on the pending list as ``slicer_ref_crossing_eye``; ``slicer`` residual 2.02, 1.53 and 2.20 mV at tt, ss and ff and 1.89 mV at slow with passives low, with no sample out of range (same commit); ``threshold`` step 3.07, 3.06 and 3.09 mV at tt, ss and ff and 2.80 mV at slow with passives low, and the tap-1 loop 0.719 UI at ss (commit 5593828, whose error reference is the same, the crossing through the configuration that ``make crossings`` writes) In the CI run of 8fb52d5, with the differential clk_buf (0.885 mA against 0.789) and tap 2 trained to -9 beside these references, the lane takes 0.7059 pJ/bit at tt, so ``energy_close`` is missed and stands on the pending list; the same run puts ``scan_agreement`` at 2.54 steps at ss, which the references are the first suspect for (pending).
   * - D10
     - ``clk_buf`` made ck0 and ck180 in separate single-ended chains. At ss, 3 ps of skew and 100 mV against 150 mV of amplitude on ckinn moved ck180 from 80.6 to 85.0 ps after ck0, while the tap-1 loop at ss with doubled wire loads had 8.8 ps to spare.
     - medium
     - Both phases come from one differential signal: two stages of self-biased complementary pairs, whose tails follow their outputs' common mode, then an inverter chain for each phase, with a spare inverter that gives ck180 the gate load of ck0. The ``clk_buf`` deck, the block clock deck, the ``dfe`` bench and the lane drive ``ckinn`` 3 ps late at two thirds of the swing of ``ckinp``, and the ``dfe`` and lane benches hold both clock inputs level through the operating point, because source stepping failed on the new cell where they differed (doc/notes/clk_buf-phase-spacing.rst).
     - own row ``clock_phase_spacing`` of the ``clock`` bench (the ``clk_buf`` deck): ck180 follows ck0 by 80.26, 79.97 and 79.96 ps at tt, ss and ff, at most 0.261 ps from 80 ps (``signoff sim`` of ``clock`` at each corner). ``dfe`` row ``tap1_loop`` on that clock: 0.507, 0.717 and 0.383 UI at tt, ss and ff, and 0.886 UI at ss with doubled wire loads (``signoff sim`` of ``dfe``). ``lane`` at tt: no error, ck180 79.67 to 79.79 ps after ck0. ``demux`` row ``flow_input_window`` met at every corner with its data sources 25 ps later. With ``ckinn`` early instead of late, ss is 1.8 ps short (pending as ``clk_buf_early_ckinn``).
   * - D11
     - The model's noise and jitter are literals (1.5 mV and 1 ps) at every corner and wire scale, and the slicer's sensitivity is the step of the test grid. A noise analysis at ss gives 1.71 mV rms at the summer output. At 3 mV and 2 ps the margins at tt would fall from 194.5 mV and 0.729 UI to 165.6 mV and 0.601 UI.
     - medium
     - The budget bench runs, at each corner, the noise analysis of the front end at its trained code, seeded decisions of eight StrongARMs driven by noise shaped like the StrongARM's own input-referred density, and a noise analysis of each ``clk_buf`` stage at its crossing. The model takes each figure or the specification's, whichever is larger. The slicer's sensitivity search tries every input after a lead of the other sign, so a held decision counts as unresolved, closes in on the band where ones and zeros meet, and stops with an error when every input resolves (doc/notes/slicer-sensitivity-search.rst).
     - ``budget`` figures ``vertical_margin_sim_mv`` and ``timing_margin_sim_ui`` under the own rows ``vertical_margin_sim_noise`` and ``timing_margin_sim_jitter`` at every corner and at doubled wire loads; tests ``test_figures_fail_when_every_input_resolves`` and ``test_search_fails_when_every_level_resolves`` in tests/test_blocks.py
   * - D12
     - The datasheet and README label the wire-load model figures (vertical margin, eye width, wander, model agreement) as schematic. The pulse window stops at 28 post-cursors and leaves about 1.5 mV of tail of one sign, which is about 3 mV of eye at 1e-12.
     - low
     - Each datasheet row takes its source from the table ``[vars.source]`` of signoff/kalvex.toml, by bench or by figure, and the datasheet fails on a row without one. The model keeps post-cursors until the pulse's tail stays below 0.05 mV, at most 64, and stops with an error beyond them (note "Model pulse window").
     - ``tests/test_datasheet.py`` expects "model" on the wire-load model rows and an error on a row with no source, and ``tests/test_model.py`` checks the window on a geometric tail. The budget at tt keeps 39 post-cursors, with a vertical margin of 62.27 mV and a timing margin of 0.616 UI (``signoff sim`` of ``budget`` at tt).
   * - D13
     - The reset test checks only for unknown outputs at four instants, never the reset values or the release order, and the logic bench passes with 8 of its 14 cases.
     - medium
     - The reset test checks every output's reset value, the start of ckword after each release and the order of the releases, each with its own row, and the logic bench prints the cases without a result under its own row. The test found ``bus_rdata`` and ``pattern`` unknown in reset until ``ckdiv`` ran, and both now take the word reset asynchronously.
     - ``reset`` rows ``reset_values``, ``reset_ckword_start`` and ``reset_release_order``, and ``logic_cases_all``. A copy with the reset of ``ctle`` changed to 1 gave ``wrong_reset_values = 1``, and a copy of the RTL before the output resets gave 2 (doc/notes/reset-test.rst).

Review of the linear front end
------------------------------

The lane with its linear chain and the logic on one clock was read as a design review over one clean-clone CI run. The front end was re-run as an AC and noise deck at the corners and crossings, the lane was run with the passives on the far side of the transistors, and the logic was checked against its constraints. The findings are numbered F. A finding whose repair is not built, or whose target is still missed, stands on the pending list under the key in its last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The 25 + 25 Ω tap of the termination halves the signal but not the noise, since 85 to 90% of the noise at the summer output is made after the tap. The main cursor over the rms noise at the summer output fell to about 33 at tt and 31 at ss.
     - high
     - The CTLE takes its input at the pad through a passive divider whose bypass capacitors pass the whole pad swing above about 1 GHz and 0.65 of it below, with unchanged tails, degeneration and loads, so the tails keep their headroom (doc/notes/ctle-pad-input.rst). The noise at the summer output is still made in the gain cells (about 45% in the first), and the gain stage's linear range caps the main cursor that the CTLE may hand it, so the ratio stays near 30. Four recorded attempts on the divider and the codes are in the same note, and three on the first gain cell in doc/notes/gain_cell-noise.rst.
     - ``lane`` prints the noise analysis of the front end at the trained code (``noise_rms_mv``, each block's share, ``main_cursor_over_noise``) under the own row ``main_cursor_over_noise`` (at least 50), pending as ``kalvex:spec:main_cursor_over_noise``; ``ctle``, ``termination`` and ``gainstage`` rows at tt, ss and ff.
   * - F2
     - ``rx_bias`` sets every tail as a voltage over a resistor, so gm·R falls with R. Training takes the CTLE's top code at every corner and crossing. With slow transistors and passives ×0.8 the lane's eye is 29.4 mV, and with fast transistors and passives ×1.2 the lane bench stops on the offset's settling after cal.
     - high
     - Half of ``nb_gain`` comes from a constant-gm beta multiplier with a start-up; a larger share took the first gain cell's input tails out of saturation at ss (doc/notes/rx_bias-constant-gm.rst). Each CTLE code bit now shunts the input divider as it lowers the zero, so the response tilts and training stops inside the range, and bit 2 carries 105 fF a side so that fast and hot and passives low keep a 60 mV eye (doc/notes/ctle-low-passive-crossings.rst). The settling after cal is slow because the loop filter slews on its own 56 MΩ and 60 pF pole while the clipped DC amplifier holds the loop open, and the settling run is now extended by a bounded count (doc/notes/doc-cal-settling-slew.rst). The crossings add slow transistors with passives ×0.8 and fast transistors with passives ×1.2.
     - own row ``ctle_trained_below_top`` on the ``lane`` bench at tt, ss and ff; ``make crossings`` runs the lane, gainstage, dfe and slicer benches at six crossings (doc/crossed_corners.rst). The crossings that miss stand as ``crossed_corners``.
   * - F3
     - The summer's gain of 0.57 was set when h0 reached 202 mV, yet h0 is now 33 to 97 mV and the two summers draw 39% of the lane's current.
     - medium
     - Each tap DAC switches its cleared unit sources off instead of returning their current to the supply, so the two summers draw 4.07 mA against 5.83 mA at tt. The gain stays at 0.57, which leaves room for 1.6 times the largest trained main cursor below the threshold DAC's full scale, and a summer at half current raised its own noise by a fifth (doc/notes/summer-gain-and-current.rst).
     - ``lane`` prints each cell's current and the energy at every corner, and the trained level below full scale; ``dfe``, ``threshold`` and ``slicer`` rows at tt, ss and ff; ``make crossings``.
   * - F4
     - Nothing checks the phase of the word enable on which every two-cycle exception rests. A copy with the enable inverted passes the reset test, the logic bench and the constraints bench, while in silicon its worst word path would miss by 313 ps.
     - medium
     - A check in the reset test that every gated pulse after the divider's release falls on an edge that raises ckword, with a planted fault that inverts the enable.
     - not built yet; pending as ``review_f4``
   * - F5
     - The logic bench drives the register bus at the fall of ckword while the constraints assume 256 to 512 ps after the rise.
     - medium
     - One launch edge for the bus, with the bench and the constraints on it.
     - not built yet; pending as ``review_f5``
   * - F6
     - No noise analysis is in the project, and the model's 1.5 mV of noise is below the 1.8 to 2.1 mV rms that the front end makes at the summer output.
     - medium
     - The lane bench runs an ngspice noise analysis of the channel, the front end at the trained code and both summers with the sparse solver, and prints the rms noise and each block's share. The budget bench runs the same analysis and adds the slicer's own noise to it (see D11).
     - ``lane`` figure ``noise_rms_mv`` and ``budget`` figure ``noise_front_mv_rms`` at every corner, which the budget's own rows ``vertical_margin_sim_noise`` and ``timing_margin_sim_jitter`` take up.
   * - F7
     - Documents state figures that the run does not bear out: the cursor gap, the calibration wait's corner and step, the slicer offsets and the lane's CPU time.
     - low
     - Each figure restated from the run, with the largest cursor gap printed. The lane prints the gap as ``cursor_gap_mv``.
     - own row ``cursor_agreement`` (1.27, 0.52 and 0.29 mV at tt, ss and ff in the CI run of f980ded). The README restates the cursors, the gap, the slicer offsets of the block simulations and the lane's CPU time as a spread over runs with what ran beside them, and the datasheet names its run's tree (``test_checkout_names_a_clean_clone``). The calibration wait's basis is restated from the ``cal_settling`` bench, which measures the offset's settling after ``cal`` switches: 93.1, 171.7 and 54.4 µs to 1/e at tt, ss and ff, within 7% of the loop's small-signal time constants, so the reset ``CAL_WAIT`` of 1.8 ms is 10.5 of them at ss. Own row ``cal_wait_settling`` (19.3, 10.5 and 33.1 against at least 5, ``signoff sim`` of ``cal_settling`` at each corner); training and the logic case ``cal_step`` wait the reset value divided by 100 with ``loop_tau`` (``tests/test_training.py``).
   * - F8
     - The flow's clock-tree step repairs hold at both corners in one session, and the logic holds 1,481 flops where about 950 would serve. The flow took 983 to 2,666 s.
     - medium
     - Narrower counts and settings, hold repaired one corner at a time after global routing, threads from the machine.
     - not built yet; pending as ``ci_time`` and ``review_f8``

Review of the signed tap and the active integrator
--------------------------------------------------

The lane with the CTLE at the pad, half of the gain cells' bias from a constant-gm core, the offset loop as an active integrator, a signed tap 2, trim-only data references and a differential clock buffer was read as a design review over the clean-clone CI run of 8fb52d5. The lane, scan, dfe and constraints benches were run again, the front end's noise and pulse decks were run with changed loads and at slow transistors with passives ×0.8, the model's receiver was run for 1e6 bits a code around the eye's edge, and the synthesised logic was given OpenSTA's power report at tt. The findings are numbered G. A finding whose repair is not built stands on the pending list under the key in its last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The scan's edge fit reads the eye low, and the locked ``scan_agreement`` missed at ss with 94.77 mV scanned against the model's 102.56 mV (2.54 steps). The logarithm of the miss rate is curved near the edge, so one exponential fitted to the counts follows the large counts and reads each edge 0.4 to 1.4 codes low.
     - high
     - Each edge is fitted on a probit scale, through the inverse normal of the miss rate at the first missed code and the next, which is straight for a noise-limited edge. Counts that are equal, falling, zero at the second code or saturated stop the bench with an error (doc/notes/scan-edge-fit.rst).
     - ``tests/logic/test_scan.py`` draws 1,000 seeded Poisson scans a sign from the model's statistical eye on a case made by hand, at 1.5 and 3 mV of noise and five threshold steps that move the edge across one code, and holds each edge within 0.2 codes mean and 0.35 codes rms of the model's own crossing of 1e-5. The one-exponential fit fails all ten of these cases. The recorded ss counts of the CI run of 8fb52d5 fit at 17.05 and 17.06 codes, against 17.07 from the model's receiver. ``benches/scan_odds.py`` prints the fit's mean and rms error over 2,000 seeded draws, -0.24, -0.05 and -0.32 steps mean and 0.37, 0.28 and 0.39 steps rms at tt, ss and ff on the scan runs of commit 815fd42, against -1.21, -1.20 and -1.23 steps mean for the exponential. ``scan_agreement`` is 0.09, 0.11 and 1.11 steps at tt, ss and ff in the CI run of 0d53b65.
   * - G2
     - The model's statistical eye is built on a grid of a third of the noise, and splitting each cursor's two points between neighbouring bins adds variance for each of its 38 cursors. At ss the eye at 1e-5 is 102.56, 104.31 and 104.50 mV on grids of noise/3, /10 and /30.
     - medium
     - The density is the inverse transform of the product of every residual cursor's exact two-point transform, cos(ωr), the noise's Gaussian and the bin's own width, so no cursor is moved onto the grid. At ss the split had added 62% of the variance of 1.5 mV of noise (doc/notes/model-eye-grid.rst).
     - ``test_statistical_eye_has_converged_on_its_grid`` in ``tests/test_model.py``, on the budget bench's cursors at ss at 1.5 mV and at the simulated 2.42 mV of noise, holds the eye at 1e-5 and 1e-12 within 0.2 mV of a grid three times finer (the split missed by 1.7 to 5.4 mV). ``test_isi_pdf_tail_agrees_with_every_pattern`` holds the tail against every pattern of the 14 largest cursors. In the CI run of 0d53b65 the vertical margin is 77.98, 80.59 and 47.91 mV at tt, ss and ff against 73.83, 76.49 and 42.57 mV in that of 8fb52d5, and 69.50, 71.12 and 36.95 mV with the simulated noise against 62.08, 64.45 and 28.99 mV.
   * - G3
     - The listed miss ``large_main_cursor`` ends in ``ADAPT_TIMEOUT`` with ``INPUT_DEAD`` set, not as its note says, and the logic bench drops every failure of a listed case.
     - medium
     - A status of its own for an input too strong for the threshold range, and a listed miss that asserts the failure it lists.
     - not built yet; pending as ``review_g3``
   * - G4
     - A scan command outside READY is dropped while ``scan_done`` and ``SCAN_RESULT`` still hold the last scan.
     - medium
     - ``scan_done`` cleared on START and on an aborted scan, and a flag for a refused scan.
     - not built yet; pending as ``review_g4``
   * - G5
     - The main cursor over the noise cannot reach 50 in this gain plan. The CTLE gives −13.5 dB at 100 MHz and −3.4 dB at 6.25 GHz at ss ahead of the first gain cell, which makes 46% of the noise.
     - high
     - A gain plan with the gain ahead of the noise.
     - not built yet; pending as ``review_g5`` and ``kalvex:spec:main_cursor_over_noise``
   * - G6
     - At slow transistors with passives ×0.8 the gain stage falls to 5.38 dB against 7 dB and the lane's eye misses 60 mV, because half of the gain cells' bias is a voltage over a resistor.
     - high
     - Gains set by ratios of like resistors, or a bias wholly from the constant-gm core.
     - not built yet; pending as ``review_g6`` and ``crossed_corners``
   * - G7
     - Current buys bandwidth that the data does not need. The gain stage is 16 to 27 GHz wide against the 8 GHz row and 61% of the noise power lies above 9.4 GHz.
     - medium
     - Cells sized for the lane's bandwidth, with the CTLE's peak near 6.25 GHz.
     - not built yet; pending as ``review_g7`` and ``ctle_peak_corners``
   * - G8
     - The lane's energy per bit leaves out the logic on the same die, and every clock gate opens on the word enable alone.
     - medium
     - Each module clocked only in the states where it works, and the logic's power printed from the routed netlist.
     - not built yet; pending as ``review_g8``
   * - G9
     - A recorded run under tests/cases was made by hand. The offset-loop figures of the slow, passives-low crossing had been cut from the gainstage bench's log into an offset_loop log with a command file that named a run that never happened.
     - medium
     - Every recorded crossing case is a run's own output copied whole, and every case made by hand says so in its first line.
     - ``tests/test_crossings.py`` on cases from runs through the configuration that ``make crossings`` writes, on commit 141f5fe, each with signoff's output, values.csv, logs and command records copied whole: ``gainstage`` and ``offset_loop`` at slow with passives low (offset loop gain 21.82, 94.87% of the offset removed, gain 5.38 dB), ``lane``, ``dfe`` and ``slicer`` at slow and cold, and ``lane`` at passives high. Every other case under tests/cases says in its first line that it was made by hand.
   * - G10
     - The pending row ``strongarm_speed_ss`` gave figures of an older cell. The StrongARM takes 49.9 ps from the clock to both outputs at ss, against the plan's 35 ps for the decision and 10 ps for the SR latch. With ckinn early ck180 comes 78.2 ps after ck0 at ss. The demux launch check held the bench against a table made from the same bench, and its test read only the table's header and corners.
     - medium
     - The dfe bench runs the tap-1 loop a second time with ckinn 3 ps early at two thirds of the swing and prints the time from 90% settling at the other summer to the ck180 rise that follows. The timing plan (doc/timing.rst) carries the slicer's measured 50 ps. The launch table's test runs its generator on recorded demux runs.
     - Own row ``tap1_loop_slack``: 38.61, 20.94 and 49.25 ps at tt, ss and ff in the CI run of 0d53b65, with ``ck180`` 79.13, 78.12 and 79.86 ps after ``ck0`` in the early case, and 6.0 ps at ss with every wire load doubled (``make wireload`` on commit 4acd97c). ``tests/test_dfe_bench.py`` checks both clock cases of the deck. ``tests/test_flow_bench.py`` runs flow/make_launch_table.py on demux runs at tt, ss and ff recorded whole in tests/cases/flow/demux_runs and compares its output with flow/demux_launch.txt line for line. The table was generated again from those runs, and ``flow_input_window`` is met at every corner.
   * - G11
     - The data slicers' trim step around the trimmed code runs from 0.42 to 4.6 mV over the bench's own 20 samples, and to 8.0 mV over 20 other seeds, where the residual reached 3.59 mV. The trim DAC's own units mismatch.
     - medium
     - The data reference's upper two trim bits drive three equal cells of weight 8, so no step switches more than 15 unit cells. Every trim cell and the unit reference are two devices in series at about 1.2 nA a fin, and the mirror that sets the unit current is on stacks of six (doc/notes/slicer_trim-unit-mismatch.rst). The error reference's trim DAC is unchanged.
     - Own row ``trim_step_mismatch`` of the ``slicer`` bench, the largest step next to a trimmed code over the mismatch run against the nominal step, at most 1.5: 1.284, 1.232 and 1.32 at tt, ss and ff in the CI run of 0d53b65. The former cell gives 2.28 on the same bench at tt. A hand run over seeds 21 to 40, which the bench does not use, gave 1.16 at tt. ``residual_offset`` is 1.025, 0.883 and 0.979 mV at tt, ss and ff in the same run, against 2.016, 1.526 and 2.197 mV in that of 8fb52d5. The error reference's steps under mismatch are not covered and stand on the pending list as ``slicer_ref_trim_mismatch``.
