CTLE data leakage in calibration
================================

With cal asserted, the signal tails N3 and N4 are switched off and the idle input pair N1 and N2 still couples each input to the opposite output through its gate-drain capacitance. A 450 mVppd, 12.5 Gb/s square wave with 15 ps edges left about 12 mVppd of differential data at the outputs, which is too much for the offset loop to settle on.

The fix is a neutralizing capacitor of 2 fF from each input to the output of its own side (C3 from inp to outp, C4 from inn to outn), equal to the gate-drain capacitance of N1 and N2. The leakage at tt drops to 1.2 mVppd. The value was chosen by sweeping 1 fF to 7 fF, and both smaller and larger values leave more residue, so it must be revisited if the pair is resized.

Since the CTLE takes its input at the pad through a divider, C3 and C4 run from the gates of N1 and N2 (nets gp and gn) rather than from the cell's inputs. The ctle bench gives 0.09, 0.46 and 0.13 mVppd of leakage at tt, ss and ff.
