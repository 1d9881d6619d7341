Lane logic
==========

The lane logic trains the receiver, checks PRBS data and scans the vertical margin. It is synthesizable SystemVerilog in rtl/, one module a file, with ``kalvex_logic`` as the top. The demuxes deliver 8 data and 8 error bits on every ``ckdiv`` cycle (1.5625 GHz). ``deser`` captures them on the rising edge of ``ckdiv`` and joins two bytes into a 16-bit word. Every other module runs on that word at 781.25 MHz. Every flop is clocked by ``ckdiv``, and the word logic loads only on the edges that raise ``ckword``, which is ``ckdiv`` divided by 2 inside ``deser``.

Bit 0 of every byte and word is the earliest. The demuxes deliver the ck180 half's decision first in every byte, so even bit positions come from the ck180 half and odd positions from the ck0 half. Slicer ``do`` and ``eo`` decisions therefore sit at even positions and ``de`` and ``ee`` decisions at odd ones, and offset calibration counts each slicer's ones at its own positions.

Every code to the analog blocks comes straight from a flop, so no decode glitch reaches a DAC.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Function
   * - ``deser``
     - 8:16 step on ``ckdiv``, the divide-by-2 that makes ``ckword``, and the word enable
   * - ``clock_gate``
     - the kit's integrated clock gate in synthesis, a latch and an AND gate in simulation
   * - ``regs``
     - register block on a synchronous bus, sampled on the rising edge of ``ckword``
   * - ``sequencer``
     - bring-up steps, their waits and time-outs, and the status code
   * - ``offset_cal``
     - trim search of the four slicers with ``cal`` set
   * - ``lms``
     - sign-sign LMS on tap 1, tap 2 and the data level
   * - ``margin_scan``
     - vertical scan of the error threshold with the taps frozen
   * - ``prbs``
     - PRBS7 and PRBS31 generator and checker with error and bit counters

``kalvex_pkg`` holds the status codes, register addresses and reset values.

Ports and registers
-------------------

The ports of ``kalvex_logic`` and its registers are listed in the README, under Logic.

Clocks and reset
----------------

The logic has one clock, ``ckdiv``. ``deser`` toggles ``ckword`` and its complement ``word_en`` on every ``ckdiv`` edge. Each word module runs on its own gated copy of ``ckdiv`` from the kit's integrated clock gate (``clock_gate``), enabled by ``word_en``, so its registers load only on the edges that raise ``ckword``. ``deser`` loads its word registers on those same edges through ``word_en``, so every path between word registers has two ``ckdiv`` periods (1.28 ns). The timing constraints declare these paths as two-cycle paths, and ``ckword`` is a generated clock only at its port, where it times the register bus and the codes. The gates keep the enable out of the data paths, where synthesis would fold it into adder and compare chains that must then settle within one ``ckdiv`` period. In simulation, ``clock_gate`` is a latch and an AND gate.

``deser`` joins the byte captured on the edge that raises ``ckword`` with the one captured on the next edge, and passes the word on at the following enabled edge. A word therefore reaches the word logic two word periods after its first byte left the demux.

``rstb`` clears every flop that has an asynchronous reset at once. Its release reaches the logic in two steps. A two-flop synchronizer on ``ckdiv`` releases ``deser`` and the divider, and ``ckword`` starts on the next ``ckdiv`` edge. A second two-flop synchronizer, loaded on the enabled edges, then releases the word logic. The sequencer, the output codes, ``bus_rdata`` and ``pattern`` take that release as an asynchronous reset. The other word registers take a registered copy of it as a synchronous reset. While the divider is held in reset, ``word_en`` stays high and the gates pass every ``ckdiv`` edge, so the synchronous reset is applied without a running ``ckword``. The reset order of the lane is:

#. ``rstb`` is held low at power-up, and every output is at its reset value without a ``ckdiv`` edge.
#. ``rstb`` is released with the bench clock running. ``clk_div`` starts ``ckdiv`` on the third ck0 edge.
#. The logic leaves reset two ``ckdiv`` edges and then two enabled edges later.

The synchronizers also cover a ``ckdiv`` that is already running at the release, which is the order that the reset test checks first.

Bring-up sequence
-----------------

Software writes the CTLE code and any settings, then writes bit 0 of ``COMMAND``. The sequencer steps through the states below and restarts from ``BIAS_WAIT`` on every further start command. The status code follows the state and stays at a fault code once a step fails.

.. list-table::
   :header-rows: 1
   :widths: 8 18 74

   * - Code
     - State
     - Action and exit
   * - 0
     - ``IDLE``
     - after reset, until the first start command
   * - 1
     - ``BIAS_WAIT``
     - waits ``BIAS_WAIT`` words for the bias and the offset loop
   * - 2
     - ``CAL_SETTLE``
     - sets ``cal`` with the taps and threshold at zero, then waits ``CAL_WAIT`` words for the offset loop to settle on the dummy pair
   * - 3
     - ``CAL_SEARCH``
     - runs the trim search, which ends in ``CAL_RELEASE``, or in a fault on a flagged slicer or after ``CAL_TIMEOUT`` words
   * - 4
     - ``CAL_RELEASE``
     - releases ``cal`` and waits ``CAL_WAIT`` words for the loop to settle on the input pair
   * - 5
     - ``ADAPT``
     - runs the LMS until it has settled, or faults after ``ADAPT_TIMEOUT`` words
   * - 6
     - ``READY``
     - taps and level held, scan and PRBS check available
   * - 9
     - cal time-out
     - the trim search ran past ``CAL_TIMEOUT``
   * - 10
     - cal range
     - a slicer's offset lies beyond the trim range, and ``CAL_FLAGS`` names it
   * - 11
     - adapt time-out
     - the taps and level did not settle within ``ADAPT_TIMEOUT``

The waits end on their own count, so only the two searching steps can time out. On a fault ``cal`` is released, the threshold returns to the data level, and the trims and taps keep their last values.

``CAL_WAIT`` resets to 1,406,250 words, which is 1.8 ms at 12.5 Gb/s. After ``cal`` switches, the offset at the summer output comes within 1/e of its jump in 93.1, 171.7 and 54.4 µs at tt, ss and ff (``cal_settling`` bench, ``signoff sim`` at each corner), so the reset wait covers 10.5 of these settling constants at ss. The own row ``cal_wait_settling`` holds it to at least five at every corner. The wait counts words, so at 16 Gb/s it lasts 1.44 ms. Training on the model divides ``loop_tau`` by 100 to save CPU time and the reset wait with it, so the ratio of the two is that of the product.

Offset calibration
------------------

With ``cal`` set the summer sees only the offset, so each slicer decides on noise about its own offset. A positive trim raises the slicer's decision point (fewer ones), and a set bit 5 makes the trim negative. The error slicers are calibrated with the threshold at zero.

The four slicers are searched at once. A successive approximation over the trims −32 to 31 runs six trials, each of ``CAL_WINDOW`` words (eight decisions a slicer a word). The window is copied when the search starts, and a window below 16 words is raised to 16. A trial keeps its bit when the slicer gave more ones than zeros, because its decision point still lies below the offset. Two more trials at the result and one step above it then pick the trim whose share of ones is nearer 50%, so the residual is within half a step plus the counting noise. Six words are skipped after every trim change, before the count starts: four are still in the output flops, ``deser`` and the count's own register, and two more allow for the DAC and the demux. The counts are compared with half the window in the word after the window, and the next trial is set in the word after that.

A slicer is flagged when the search ends at 31 or below −31, which means that its offset lies beyond the trim range of ±31 steps. Its trim is left at the end of the range. A search of the reset window takes 2,112 words (2.7 µs).

Data that leaks through the CTLE during ``cal`` widens the noise about the offset and flattens the share of ones against the trim. The 256-word window kept every trim within one step of the settled offset with a leak of up to 0.2 of the data in six seeded runs on the slow-corner channel of the logic cases.

Adaptation
----------

The data level and both taps adapt by sign-sign LMS on every data one, where the error slicer sits at the data level. The error sign is +1 when the error slicer fired. Each data one votes the error sign into the level, the error sign times the previous decision (+1 for a one) into tap 1, and the error sign times the decision before that into tap 2. The votes of a word are counted in the word after it. A tap or the level moves one code in the word after its vote total reaches ±``LMS_STEP``, and the total then restarts from the votes of that word.

The summer gives y = x − w1·s1 − w2·s2 with s = +1 for a data one. Tap 1 is unsigned, and against a first post-cursor of the wrong sign (or a weight measured with the wrong sign) it is driven down and rests at 0. Tap 2 takes either sign, from −63 to 63 codes, because the second post-cursor of the lane is negative at every corner. It is held in two's complement and leaves on ``tap2`` as a magnitude with ``tap2_neg`` set for a negative code, which swaps the decision that drives the tap in ``dfe_half``. Its adaptation starts from ``TAP2_INIT``, and the settling band of two codes holds across zero. The level stays within 0 to 63 threshold codes.

The main cursor must lie within the threshold range (63 codes, about 190 mV). A main cursor beyond it pins the level at 63 and sets bit 8 of ``STATUS``. The taps then stop short of their cursors, because every data one eventually lies above the threshold whatever the previous bits were, and the votes carry no more information. The bring-up still ends in ``READY``, so software must check the bit.

The step and the window are copied when the adaptation starts. A step of 0 is raised to 1. The window is raised to at least 16 words and four steps, because a window shorter than a few steps sees the codes still while the level is finding the data and would report them settled at once.

The adaptation has settled when a whole ``LMS_SETTLE`` window of live data leaves tap 1, tap 2 and the level within two codes of their values at its start. The first window after start is not judged, because the taps barely move until the level has found the data. A window counts as live data when at least an eighth of its bits were data ones and at least an eighth were zeros, and the error slicer fired on 10% to 90% of the data ones. A line stuck low moves no code and a line stuck high drives every code to a rail, so without this judgement either would settle. Each window is judged in the word after it ends, and bit 10 of ``STATUS`` shows whether the last one failed. On a line stuck at either level the adaptation runs to ``ADAPT_TIMEOUT`` with that bit set, and never reports ``READY``. An input with no signal, where the slicers decide on their own noise, passes this judgement: about half its bits are ones, and the level trains to where the error slicer fires on about half of those, so it is taken as live and reaches ``READY``. Only the PRBS checker, which does not lock, shows that no data arrives.

Margin scan
-----------

The scan starts from ``READY`` on bit 1 of ``COMMAND``, with the taps frozen. It steps the error threshold outward from the centre, first above it (codes 1, 2, 3 and so on) and then below it with ``thr_neg`` set. At each code it skips six words, as the calibration does, counts the words that hold at least ``SCAN_BITS`` bits (16 words at least, copied at the start), and decides in the next word. A miss is an error decision that differs from its data decision. The scan stops each sign two codes past the first code with a miss, or at code 63, and reports the last clean code, which is the code below the first miss, and the misses counted at the first missed code and the two codes past it (``SCAN_MISSES_POS``, ``SCAN_MISSES_NEG`` and ``SCAN_MISSES_LAST``, 16 bits each, saturating). The threshold returns to the data level when the scan ends, and a new start command aborts it.

PRBS generator and checker
--------------------------

The generator runs x^7 + x^6 + 1 or x^31 + x^28 + 1 from an all-ones register, 16 bits a word, with bit 0 the earliest. Its word is on ``pattern``, and bit 3 of ``COMMAND`` flips one bit of it for one word. Both orders share one 31-bit history, and PRBS7 taps only its last seven bits, which are zero in about 1% of PRBS31 words. Every write of ``PRBS_CONTROL`` and every clear therefore reloads the register with ones, so a change of order never leaves it at zero.

The checker takes the received data, or the generator in loopback. It predicts each bit from the received bits until four words in a row (64 bits) are predicted without error, and then locks and runs its own register. A word counts toward the lock only if the received history is one that a PRBS register can hold (the last 7 bits not all zero for PRBS7, the last 31 for PRBS31), because a line stuck at zero predicts itself without error. Once locked, every wrong bit counts one error and every word counts 16 bits. A word with eight or more errors drops the lock in the word after it, which is not counted, and sets bit 9 of ``STATUS``. The bit stays set through the relock, so a slip leaves a trace although the words seen while unlocked are not counted. A clear restarts the search, zeroes both counters and clears the bit, and a write of ``PRBS_CONTROL`` also clears it. The counts lag the checker by one word.

The error count holds 32 bits and the bit count 48 bits, which lasts about 6 hours at 12.5 Gb/s. Both saturate, and the error count stops when the bit count saturates, so the ratio of the two stays true. The bus is 32 bits wide, so the two counts are read as one instant: in every word that the bus addresses ``PRBS_ERRORS``, the bit count is copied, and ``PRBS_BITS`` and ``PRBS_BITS_HIGH`` return that copy. Software reads ``PRBS_ERRORS`` first.

Verification
------------

The RTL is lint-clean with::

    verilator --lint-only -Wall rtl/kalvex_pkg.sv rtl/clock_gate.sv rtl/deser.sv rtl/regs.sv rtl/sequencer.sv rtl/offset_cal.sv rtl/lms.sv rtl/margin_scan.sv rtl/prbs.sv rtl/kalvex_logic.sv --top-module kalvex_logic

The ``logic`` bench (benches/logic.py) builds tests/logic/logic_harness.sv around ``kalvex_logic`` in Verilator and runs the cases of tests/logic/lane_cases.py in cocotb with a fixed seed. The harness sends each word as two bytes on the falling edges of ``ckdiv``. Every word, the bench reads the codes that the logic drives, passes them with 16 transmitted bits to the model's receiver, and sends back its data and error decisions. The bench drives the register bus as software would. The waits and windows are shortened through the registers, never through the reset values, and the cases with their own model parameters read them from tests/cases/logic/.

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Case
     - Parameters
     - Pass condition
   * - ``prbs7_errors``
     - slow_corner
     - after bring-up, 9 flipped bits of a PRBS7 stream give exactly 9 errors
   * - ``prbs31_errors``
     - slow_corner
     - the same with 13 flips of PRBS31
   * - ``prbs_loopback_inject``
     - slow_corner
     - 5 injected generator errors give exactly 5 errors in PRBS7 and in PRBS31
   * - ``prbs_stuck_line``
     - slow_corner
     - a line stuck at zero never locks the checker, in PRBS7 and in PRBS31
   * - ``offsets_both_signs``
     - offsets_both_signs
     - with offsets of +12.4, −9.3, −20.6 and +17.1 mV on ``de``, ``ee``, ``do`` and ``eo`` and no data leaking during ``cal``, every trim within one step of the settled offset and of the sign expected of each slicer
   * - ``offset_out_of_range``
     - offset_out_of_range
     - only ``eo`` flagged, trim at −31, status 10 and ``cal`` released
   * - ``cal_leak``
     - cal_leak
     - trims within one step with 0.1 of the data leaking during ``cal``, at the reset window
   * - ``cal_step``
     - cal_step
     - a 6 mV step during ``cal`` with ``loop_tau`` of 2 µs and the reset ``CAL_WAIT`` divided by 100 (14,063 words), as training runs it, trims within one step of the settled offset
   * - ``taps_converge``
     - slow_corner
     - with the reset LMS settings, tap 1, tap 2 and the level within two codes of h1, h2 and h0 of CTLE code 3
   * - ``large_main_cursor``
     - large_main_cursor
     - with h0 at 220 mV, beyond the threshold range, the level at 63 with bit 8 of ``STATUS`` set and both taps within two codes of their cursors. This case fails (tap 1 ends at 32 against 38.3) and is kept as a listed miss.
   * - ``wrong_sign_cursor``
     - wrong_sign_cursor
     - with h1 at −20 mV, tap 1 rests at 0 and tap 2 still converges
   * - ``negative_second_cursor``
     - negative_second_cursor
     - with h2 at −12 mV, tap 2 trains to within two codes of −10 with ``tap2_neg`` set on the port, and tap 1 and the level converge
   * - ``tap2_start_value``
     - negative_second_cursor
     - ``TAP2_INIT`` reads 0 after reset and reads back bits 6:0 of a write, and from a start at +20 tap 2 still trains to its negative cursor
   * - ``scan_stop_rule``
     - slow_corner
     - at 4,096 bits a step, codes scanned outward in each sign up to three past the last clean code, a miss at the next code and none below it, taps unchanged, and each reported miss count within 128 below the misses that the bench counts at that code (the scan skips the words in flight)
   * - ``adapt_timeout``
     - slow_corner
     - ``ADAPT_TIMEOUT`` of 300 words gives status 11
   * - ``cal_timeout``
     - slow_corner
     - ``CAL_TIMEOUT`` of 200 words gives status 9 with ``cal`` released
   * - ``prbs_order_switch``
     - slow_corner
     - in loopback, a switch from PRBS31 to PRBS7 at the word whose last seven generator bits are zero, found by predicting the generator from ``pattern``, locks the checker with 0 errors
   * - ``prbs_counts_latched``
     - slow_corner
     - in loopback, ``PRBS_BITS`` read 100 words after ``PRBS_ERRORS`` still gives the count copied at that read
   * - ``prbs_bits_saturate``
     - slow_corner
     - with the bit count set 50 words short of full scale in the checker, three injected errors after it saturates are not counted, and ``PRBS_BITS`` and ``PRBS_BITS_HIGH`` read all ones
   * - ``prbs_bit_slip``
     - slow_corner
     - after bring-up, one bit dropped from a locked PRBS7 stream sets bit 9 of ``STATUS``, the checker relocks with errors counted, and a clear clears the bit
   * - ``lms_step_zero``
     - slow_corner
     - ``LMS_STEP`` of 0 runs the loop with a step of 1 (read from the loop's copy), reaches ``READY``, and leaves tap 1, tap 2 and the level within two codes of their cursors
   * - ``lms_settle_zero``
     - slow_corner
     - ``LMS_SETTLE`` of 0 runs the loop with a window of four steps (128 words, read from the loop's copy), reaches ``READY``, and leaves the codes within two codes of their cursors
   * - ``cal_window_write``
     - offsets_both_signs
     - ``CAL_WINDOW`` written from 256 to 16 during the trial of the fourth trim bit leaves every trim within one step of the settled offset
   * - ``input_stuck_low``
     - slow_corner
     - a source stuck at zero ends the bring-up in status 11 with bit 10 of ``STATUS`` set
   * - ``input_stuck_high``
     - slow_corner
     - the same with the source stuck at one

The slow-corner channel has h0 = 80 mV, h1 = 46 mV and h2 = 27 mV at CTLE code 3, a pre-cursor of −6 mV, tap steps of 1.2 mV and 1.5 mV rms of noise. Its CTLE code 0 is less equalized, so a CTLE register that failed to reach the model would move the taps.

The ``scan`` bench (benches/scan.py) runs the block simulations of its corner through kalvex/blocks.py and takes the model's parameters from them. It trains the lane in the same harness, with the model's ``loop_tau`` and ``CAL_WAIT`` both divided by 100 and the other settings at their reset values, and then scans at 100,000 bits a step. The scanned eye height is the sum of the edges of both signs. Each edge is the code at which a straight line through the inverse normal of the miss rates at the first missed code and the next reaches the inverse normal of 1e-5, where each rate is the count over the bits that the step counts. Counts that do not rise between those two codes, or a saturated count, fail the bench, as the note on the scan's edge fit describes. The last clean code alone reads 1.3 to 1.6 steps below the model's eye on average, as the note on the scan's edge reading shows. ``error_steps`` is the magnitude of its difference from the model's eye height at 1e-5, in threshold steps, with the model's eye taken at the tap codes that the logic found.

The ``reset`` bench (benches/reset.py) compiles tests/logic/reset_tb.sv with Icarus Verilog (``-g2012``). The testbench holds ``rstb`` low with ``ckdiv`` running, releases it between clock edges, and later repeats the reset with ``ckdiv`` stopped at the release. It counts every output bit that is x or z in reset or after either release, the outputs that are off their reset value, the failures of ``ckword`` to start by the third rising ``ckdiv`` edge at half the ``ckdiv`` rate, and the failures of the release order. Each count has its own row, and doc/notes/reset-test.rst gives the checks.

The figures of the three benches are in the README's results, from the CI run. The ``logic`` bench takes about 2 minutes including its Verilator build, the ``reset`` bench about 1 s, and the ``scan`` bench 4 to 5 minutes a corner, about half of it in the block simulations. The scan's agreement with the model and the data level at full scale are described in the notes.
