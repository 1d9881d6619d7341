Data slicer trim step under mismatch
====================================

Failure
-------

The data reference's trim DAC was binary, with half cells of 2 to 32 fins at about 0.16 µA a fin, taken from a unit reference fed by 1-fin and 2-fin mirror devices. Over the ``slicer`` bench's 20 seeds the step between the two codes around the flip ran from 0.42 to 4.64 mV at the slicer input, a mean of 2.43 mV against a nominal 2.04 mV, and the residual after trim reached 2.02 mV at tt (``signoff sim`` of ``slicer`` at tt on commit 141f5fe). Over 20 other seeds the step reached 8.0 mV and the residual 3.59 mV (review finding G11).

Cause
-----

A half cell of 2 fins at 0.16 µA a fin is in weak inversion, where its current moves by gm/I, about 35 /V, times its threshold shift. With the bench's 15 mV for one fin that is 37% of a step for the smallest cell. A step that turns off the lower bits and turns on the next one adds the spread of every cell that changes, so the step from 15 to 16 carries the spread of 31 unit cells, about two steps of sigma. The mirror devices that set the unit current added about 23% of gain spread to every step of a sample (operating-point runs of the cell alone over 20 seeds, by hand).

Fix
---

The cell keeps its load, its common-mode resistor, its sign switches and the follower of the unit reference. Three things changed:

- The upper two bits drive three equal cells of weight 8 through a nor and a nand gate (thermometer code), so no step turns off more than 7 and turns on more than 8 unit cells.
- Every trim half cell and the unit reference N4 are two devices in series at about 1.2 nA a fin of area (128 fins a device for weight 1). A step's share of spread falls to about 3% for weight 1 and 13% for the worst step. The pair in series keeps the gate of the sinks near 0.1 V, where the follower still has headroom at ss, and shields the lower device from the drain, which keeps the DNL at 0.0004 LSB and the common mode within 1.7 mV over the codes. A single device of the same area gave an 8.7% higher step at ss than at tt and 4.7 mV of common-mode movement.
- N1, N2 and N3 are each six devices in series with the width and length ratio of the single device they replace, so the unit current and its corner behaviour stay as before with 36 times the area. The gain spread falls to about 5%.

Mirror devices at a low current density with more fins were tried and dropped: the diode and its copy then sit at different drain voltages, and the step at ss came out 18% to 26% above that at tt. A unit reference connected as a diode without the follower gave 15%. The unit current is 4.7 µA as before, and N4 (2020 fins a device) is set by measurement for the former step.

The cell has 94 devices against 50 and 20,500 fins against 558, most of them in the sinks and N4. Its supply current is 36.8 µA against 38.6 µA, because N1's stack carries 4.7 µA where the single fin carried 5.1 µA (design deck at tt, by hand).

Results
-------

Design deck ``benches/blocks/slicer_trim.sp`` at tt, by hand: step 2.254 mV in ``refp - refn`` against 2.257 mV, DNL 0.0004 LSB against 0.0028 LSB, common mode 534.4 to 536.2 mV against 532.7 to 536.0 mV, kickback 0.42 mV peak to peak with a mean of -0.021 mV against 0.54 mV and -0.013 mV.

``signoff sim`` of ``slicer`` at each corner (branch trimdac, commit fba6f3a; bbcceae differs from it in one schematic comment), 20 seeds each:

======  =============  ============  ===================  ==========  ========  ==========
Corner  Nominal step   Largest step  Ratio (at most 1.5)  Residual    Out of    CPU time
                       next to code                                   range
======  =============  ============  ===================  ==========  ========  ==========
tt      2.039 mV       2.617 mV      1.284                1.025 mV    0         328.9 s
ss      2.044 mV       2.518 mV      1.232                0.883 mV    0         297.8 s
ff      2.031 mV       2.681 mV      1.320                0.979 mV    0         445.8 s
======  =============  ============  ===================  ==========  ========  ==========

The same bench run by hand on the former cell at tt (``benches/slicer.py --corner tt`` with the cell of commit 141f5fe) gives a largest step of 4.64 mV and a ratio of 2.28, so the row would have failed it. The steps around the trimmed codes now run from 1.61 to 2.62 mV at tt against 0.42 to 4.64 mV. Over seeds 21 to 40, which the bench does not use, the new cell gives a largest step of 2.37 mV, a ratio of 1.16, a residual of 0.94 mV and no sample out of range (``benches/slicer.py --corner tt --seeds 21-40`` by hand, commit bbcceae), so the sizes are not fitted to the bench's own seeds. The residual is 1.03, 0.88 and 0.98 mV at tt, ss and ff against 2.02, 1.53 and 2.20 mV. The worst offset before trim is 31.5 mV at tt against 36.1 mV, because the reference's own share of the offset fell with its spread. The bench took 169.9 CPU seconds at tt before the change (``signoff sim`` of ``slicer`` at tt on commit 141f5fe, 742 decisions) and 328.9 s after it (919 decisions). The third decision point and the closer tolerance add the decisions, 995 with the former cell, whose neighbour lay farther from its guess (255.0 s by hand), and the sample deck's 44 more devices make each decision about 40% longer. The three corners took 1072.5 CPU seconds together. The former bench was run at tt alone in this work, so its ss and ff times are not known here.

The ``threshold`` bench at ss gives a step of 3.062 mV and a DNL of 0.0068 LSB, as before, since ``slicer_ref`` is unchanged (``signoff sim`` of ``threshold`` at ss, commit bbcceae). The ``lane`` at tt makes no error in 254 bits with an eye of 117.1 mV and 0.7057 pJ/bit against 0.7059 pJ/bit; the two data references draw 0.0735 mA against 0.0772 mA, 0.00411 pJ/bit (``signoff sim`` of ``lane`` at tt, commit bbcceae, 443.7 CPU seconds).

Settling and kickback
---------------------

The larger sinks load the steered nodes, so the reference settles more slowly after a code change. After a jump from code 0 to 16 the difference comes within half a step of its final value in 8.0 ns at tt and 11.0 ns at ss against 5.3 and 7.6 ns before. After the one-step change from 15 to 16, which switches the most cells, it takes 3.6 and 4.9 ns against 1.1 and 1.7 ns (the cell beside ``rx_bias`` with a StrongARM reference pair, code changed at 1 ns, hand runs). The calibration counts from two words (2.6 ns) after a trim change over a window of 256 words, so the slower settling touches at most the first two words of a trial. The unit gate moves by 0.4 mV on such a jump against 5.3 mV before, because it now carries the sinks' large gate.

Error reference
---------------

``slicer_ref`` keeps its binary trim DAC, with the same nominal step, range and common mode as the new ``slicer_trim`` (2.257 and 2.254 mV a step in ``refp - refn`` at tt). Its trim cells share the unit gate of the threshold DAC at 0.11 µA a fin, so cells at about 1.2 nA a fin need a second unit reference and follower, about 10 µA more in each error reference, or a threshold DAC at the same low density, about 48,000 fins. Neither was built, and no bench draws mismatch on the error reference, so its trim steps under mismatch are not covered.

Review of the bench
-------------------

The bench measures the decision point after a one at the chosen code and at both neighbours to 20 µV, so a step reads to within 40 µV, 2% of the nominal step. The nominal step is the mean step between the decision points at codes -31 and 31 of the same deck without mismatch. The ratio row ``trim_step_mismatch`` holds the largest of these steps over the run to 1.5 times the nominal step at every corner.
