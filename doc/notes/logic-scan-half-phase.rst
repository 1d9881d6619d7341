Margin scan against the model's eye at the slow corner
======================================================

Cause
-----

At ss the scan read an eye 5.13 threshold steps taller than the model's eye at 1e-5, against the specification's two steps (``scan`` bench, ``signoff sim build/logic/kalvex.toml scan --corner ss``). The scan found 32 clean codes above the centre and 31 below, 190.2 mV in all, with tap 1 at 41 and tap 2 at 0. The model's eye at the same tap codes was 174.8 mV. The same bench met the row at tt (0.45 steps) and at ff (1.47 steps).

The scan runs on the decisions of the model's receiver, which samples both halves with the cursors of the even-half phase and applies no jitter. The model's eye takes the worse half, whose ck180 sampling instant lies 3.9 ps later at ss (the ck0 to ck180 spacing is 83.9 ps against a UI of 80 ps), and it includes 1 ps rms of jitter. Recomputed from the ss parameters of the same run, the model's eye is 57.9 steps as the row takes it, 58.8 without jitter, 63.4 for the even half alone with jitter, and 64.4 for the even half alone without jitter. The half spacing therefore accounts for about 5.5 steps and the jitter for about one, while taking the last clean code on each side costs the scan about one step. At tt and ff the spacing is within 1 ps of a UI, which is why those corners agree.

A later run of the same bench on revised cells gave 6.24 steps at ss, 0.02 at tt and 1.61 at ff. At ss the scan read 262.7 mV against the model's 243.8 mV, and the model's eye for the even half alone without jitter was 262.4 mV from a block simulation of the same cells.

Fix
---

None in the logic, whose scan reports the last clean code of the receiver that it is given. The model's receiver now samples each half at its own phase, with its own cursors, and applies the jitter that the eye assumes (doc/notes/model-receiver-halves.rst). The remaining difference comes from reading the last clean code, which sits 1.3 to 1.6 steps below the model's eye at 1e-5 on average, so the row is still open.
