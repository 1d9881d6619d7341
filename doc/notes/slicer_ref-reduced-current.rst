Slicer references at reduced current
====================================

Cause
-----

The first cut of the reduced references kept 26 fins on the unit device N4 and halved the unit current with 1-fin and 2-fin mirror devices (N1 to N3) where 2-fin and 4-fin devices had been. The small mirrors do not copy at their fin ratio, so the unit current came out about 10% above half. At tt the error reference's common mode sat at 516.7 mV against 532.9 mV before the change (hand operating point beside ``rx_bias``), and the threshold step, which follows the same current, would have been high by as much.

Fix
---

N4 is set by measurement (44 fins in ``slicer_ref`` and 31 in ``slicer_trim``). In ``slicer_ref`` the step follows the common mode, which lies within 6 mV of the old cell's at tt, ss and ff, and the ``threshold`` bench gives 3.07 mV at tt against 3.05 mV before. In ``slicer_trim`` the two do not move together, because the common resistor R3 carries only the trim current. At 29 fins its common mode matched the old cell's, but its trim step read 2.40 mV in ``refp - refn`` at tt against 2.25 mV, so N4 went to 31 fins and R3 from 6.2 to 6.75 kΩ. The step is now 2.26, 2.28 and 2.34 mV at tt, ss and ff against 2.25, 2.24 and 2.34 mV, with the common mode at 532.7, 496.1 and 561.2 mV against 532.8, 500.7 and 559.3 mV (``slicer_trim`` and ``slicer_ref`` design decks, hand runs).

The data slicer's offset grew with the change. Its trim halves now run at half the current on twice the load, so the same threshold spread gives them a larger share of the offset. Over the ``slicer`` bench's 20 seeds the offset before trim is 15.4, 15.2 and 15.7 mV sigma at tt, ss and ff against 14.1, 14.1 and 14.2 mV before, the worst 36.1, 35.0 and 36.9 mV, within the ±63 mV of the trim, and the residual after trim 2.02, 1.53 and 2.20 mV against 1.76, 0.91 and 1.58 mV (``signoff sim`` of ``slicer`` at each corner on commit e5e2fc4, the earlier figures from the CI run of f980ded).

The error reference now settles more slowly, since its pair is three times the resistance on three times the capacitance. After a flip of the threshold's sign at code 63, the difference comes within half a step of its final value in 9.7 ns against 2.4 ns before (``slicer_ref`` design deck at tt, hand run). That is a time constant of about 1.7 ns against 0.43 ns, and the data reference's is about 1.5 ns. The level moves one code at a time, and its 3.4 mV settle to half a step within 1.2 ns, inside a word. The calibration counts decisions from about two words (2.6 ns) after a trim change, where a trial 16 steps away is still about 8 mV from its value, and half a step from it 3.3 ns later. That touches the first few words of a 256-word window, and the last trials, one step apart, settle within the two words, so the slower reference is left as it is. The design deck's kickback run started with that flip, and at the slower settling it read the flip's tail as a mean of -3.5 mV. The deck now holds the sign still for the kickback run and takes the settled value 10 ns after the flip. The kickback then moves ``refp - refn`` by 0.33 mV peak to peak with a mean of -0.02 mV at tt.
