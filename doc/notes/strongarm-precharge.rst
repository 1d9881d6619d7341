StrongARM precharge history
===========================

With 2 fin precharge devices on ``outp`` and ``outn``, the two nodes were still 5 mV apart at the next rising edge of ``ck`` at ss.
The side that had been low in the previous cycle stayed lower, so the slicer favoured its previous decision and small inputs of the opposite sign were decided wrongly (every positive input of 2 mV and below in the design deck after a negative one).
The output nodes carry the gates of the output latch, which is why the original devices were too small.

The precharge devices on ``outp`` and ``outn`` were widened to 4 fins and those on ``xp`` and ``xn`` to 3 fins.
The residual difference at the sampling edge is now about 0.1 mV at ss, and no decision of the wrong sign remains in the design deck at any corner.
Inputs below 1 mV at ss (below 2 mV at a common mode of 0.45 V) are still decided correctly but take longer than 75 ps to reach full swing, which is counted as unresolved.
