StrongARM noise operating point
===============================

Cause
-----

The slicer's noise sequence is scaled from a noise analysis of the StrongARM with the clock held high and both inputs at the 0.5 V common mode. In that operating point the input pair has long since discharged ``xp`` and ``xn``, which rest at 25 mV with the tail at 15 mV, so the pair is in triode and its gain to the integrating nodes is close to zero. The input-referred density came out at 0.41 µV/√Hz at 1 GHz and the input-referred noise at 70 mV rms over 1 MHz to 1 THz (hand run at tt, output at ``outp`` and ``outn``), far above anything the slicer shows in a transient.

Fix
---

``xp`` and ``xn`` are held at half the supply through 1 MH inductors, which set the operating point and are open over the band. The input pair and tail then conduct as they do while the pair integrates, with 311 µA through the hold at tt. The noise is taken at ``xp`` and ``xn``, and the input-referred density is 9.0 nV/√Hz at 100 MHz, 5.9 nV/√Hz at 1 GHz and 5.1 nV/√Hz at 100 GHz (hand run at tt). The input resistors that stand for the summer's output are noiseless (``noisy=0``), because the summer's noise is already in the front end's figure.

The density only shapes and scales the seeded sequence. The figure itself comes from the slicer's decisions, so the slicer's own aperture sets the bandwidth over which the sequence counts.
