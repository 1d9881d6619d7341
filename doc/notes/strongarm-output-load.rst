StrongARM output load
=====================

Cause
-----

The StrongARM deck loaded ``qp`` and ``qn`` with 7 fF each. In the lane a data slicer's ``qp`` carries the 60 µm route between the halves, the tap 1 pair of the other summer, the tap 2 pair of its own summer and a demux flop input with its 30 µm of wire. By charge this is 27.5 fF at ss on ``qp`` and 20.1 fF on ``qn``, before the cell's own 20 µm of output wire. The deck now loads the slicer with those cells and routes. With it, clock to both outputs at 15 mV grew from 48.6 ps to 74.1 ps at ss and every cycle of the deck was unresolved at 75 ps, because the 12-fin pull-ups and 16-fin pull-downs of the output latch drove the whole load.

Widening the output devices to 32 fins and the ``set`` and ``reset`` inverters to match loaded ``outp`` and ``outn``, which slowed the regeneration from 32 ps to 47 ps, for a clock to q of 59.7 ps.

Fix
---

The output devices were widened to 48-fin pull-ups and 32-fin pull-downs, and their gates were taken off the latch nodes. The pull-downs are driven by the ``set`` and ``reset`` inverters as before, and the pull-ups by a second inverter from ``set`` and ``reset`` (``setb``, ``resetb``). Both inverters are skewed towards the edge that the decision drives (14-fin PMOS in the first, 12-fin NMOS in the second). ``outp`` and ``outn`` now carry 20 fins of inverter gate, against 22 before.

With 3-fin NMOS in the first inverters, ``set`` and ``reset`` were still falling at the next sampling edge and pulled the latch node that had been low, which left about 0.5 mV of history (inputs of 0.5 mV and below after a decision of the other sign were decided wrongly). 6-fin NMOS clear them early in the precharge, and the residual at the edge is 0.12 mV at ss.

The table gives the results of the StrongARM deck (``make sim DECK=benches/blocks/strongarm.sp CORNER=ss``, and the same deck with crossed-corner headers) at 15 mV. Each figure is at a common mode of 0.5 V, with the slowest of the four common modes from 0.45 to 0.60 V in brackets. Before the change, clock to both outputs was 74.1 ps at ss with this load and 48.6 ps with the old 7 fF.

===========================  ==============  ==============  ===========================
Corner                       clock to latch  clock to q      unresolved at 75 ps
===========================  ==============  ==============  ===========================
ss                           32.9 ps         49.9 (50.9) ps  0.5 mV and below
tt                           24.4 ps         36.0 (37.1) ps  none
ff                           19.6 ps         27.5 (28.4) ps  none
ss, 0 °C                     29.1 ps         46.4 (47.7) ps  0.2 mV and below
ff, 0.665 V, 95 °C           24.4 ps         32.9 (33.6) ps  none
tt, R and C at 1.2           24.7 ps         37.4 (38.4) ps  none
tt, R and C at 0.8           24.2 ps         34.7 (35.7) ps  none
===========================  ==============  ==============  ===========================

At a common mode of 0.45 V the unresolved inputs reach 1 mV at ss and 0.5 mV at ss and 0 °C. The slicer draws 245 µA at ss. At ss the 0.1 mV input is still resolving 75 ps after the edge, so its outputs hold the previous decision, which the deck counts as one cycle of wrong sign at each common mode. Its latch nodes split the right way by 78 ps. No other corner has a cycle of wrong sign.
