Slicer decision point after a one and after a zero
==================================================

Cause
-----

The ``slicer`` bench measures every decision point twice, with the output latch holding a zero and holding a one from the previous decision. With the first output latch, whose pull-ups were gated straight from ``outp`` and ``outn``, the two points differed by 2.8 to 4.8 mV over the 20 seeds at ss, and the point after a one always lay higher. Without mismatch the difference was 3.6 mV at ss and 2.2 mV at tt. The slicer therefore favoured the opposite of its last bit, which acts like a small unwanted first tap. Because the bench counts the point farther from zero as the residual, the first run at ss gave a residual offset of 4.50 mV against 5 mV (``signoff sim build/slicer/kalvex.toml slicer --corner ss``).

Fix
---

The output latch now drives its pull-ups through buffers from ``set`` and ``reset``, so ``outp`` and ``outn`` no longer see the gate of a device whose drain sits at the old bit. The two points now lie within 0.04 mV of each other at tt, ss and ff, and the bench prints the largest difference as ``hysteresis_mv`` so that a return of the effect shows.
