clk_buf operating point
=======================

Cause
-----

The self-biased receivers of ``clk_buf`` sit at their trip point at DC, with a gain of about 24, so ck0 and ck180 rest near 0.34 V in the operating point. Every flop and slicer behind them is then half clocked, and the operating point of a deck with ``clk_buf`` and the kit's flops ended at NaN. The first fix was ``uic`` with ``.ic`` on the receiver nodes, which the lane cannot use because the channel's AC coupling and the offset loop must start from their operating-point charge.

Fix
---

The second inverter of each receiver (N2pp and N2nn) has 5 fins instead of 4. The small imbalance moves its trip point, so at DC ck0 rests at vdd and ck180 at 0, while the 300 mVpp clock still toggles the chain with a duty cycle of 52.6 to 56.8% over the corners (``benches/blocks/clk_div.sp``). The ss duty is outside 45 to 55% and is listed as pending.
