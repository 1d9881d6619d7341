clk_buf operating point with kit cells
======================================

Cause
-----

A transient that contains clk_buf together with kit standard cells ends at its
first point with every node of the clock path at NaN ("Transient solution
failed"). clk_buf alone and the kit flops alone both solve. The self-biased
receivers sit at their trip point with a gain of about 24, and the operating
point search does not converge once the flops' parasitic networks are added.

Fix
---

The clk_div and demux decks skip the operating point with ``uic`` and set the
receiver nodes with ``.ic``: the coupling-capacitor inputs at the first levels
of the bench clock (0.2 V and 0.5 V) and the receiver inputs and outputs at
0.34 V, the tt trip point. The receivers then settle from those levels through
their feedback resistors, and the decks release the reset at 0.54 ns and judge
the clocks and words from 1 ns on.
