StrongARM output latch speed
============================

The first output latch of the slicer was a cross-coupled NAND pair driven by ``outp`` and ``outn``.
With 7 fF of gate load and 20 um of wire on each of ``qp`` and ``qn``, the second output only moved after the first had risen through the other NAND, so at tt and 15 mV of overdrive ``qp`` crossed 50% about 60 ps and ``qn`` about 90 ps after the ``ck`` edge.

The NAND pair was replaced by a latch in which both outputs are driven at once.
``qp`` is raised by a pmos gated from ``outn`` and lowered by an nmos gated from an inverted copy of ``outp``, and ``qn`` is driven the same way from the other side.
A 1 fin keeper holds the result while both latch outputs are precharged.
The pull-down nmos devices are wider than the pull-ups because their gates arrive one inverter later.
This brought ck to q at 15 mV down to 35 ps at tt, of which about 11 ps is spent in the output latch.
The output devices were later widened for the lane's real load and the pull-ups moved behind a second inverter (see StrongARM output load).
