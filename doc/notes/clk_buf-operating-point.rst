clk_buf operating point
=======================

Cause
-----

The self-biased receivers of ``clk_buf`` sit at their trip point at DC, with a gain of about 24, so ck0 and ck180 rest near 0.34 V in the operating point. Every flop and slicer behind them is then half clocked, and the operating point of a deck with ``clk_buf`` and the kit's flops ended at NaN. The first fix was ``uic`` with ``.ic`` on the receiver nodes, which the lane cannot use because the channel's AC coupling and the offset loop must start from their operating-point charge.

Fix
---

The second inverter of each receiver (N2pp and N2nn) has 5 fins instead of 4. The small imbalance moves its trip point, so at DC ck0 rests at vdd and ck180 at 0, while the 300 mVpp clock still toggles the chain. The second inverters are now 9 fins against 8 (see clk_buf settling), which keeps the same rest state at every corner with less duty skew.

Duty cycle
----------

The ``clk_div`` deck first gave ck0 high 56.8% of the period at ss, and the ``clk_buf`` deck ck180 high 45.8%. Both were read while the receivers' bias was still settling. Once the input swings rail to rail, the coupling capacitor charges through the whole 50 kΩ feedback resistor, not its Miller-divided value, and 50 kΩ with 50 fF is 2.5 ns at tt and 3.6 ns at ss. In the ``clk_div`` deck at ss, ck0 is high 55.7% of the period at 2.2 ns, 52.5% at 4 ns and 50.9% at 7 ns. The decks then read the clock after 7 ns (``clk_div``) and 11 ns (``clk_buf``). The receivers now settle within 0.5 ns, as clk_buf settling describes.

The 5-fin imbalance adds about 2 points of the early figure. With both second inverters at 4 fins and a resistor from cp to vdd and from cn to vss to set the rest state, ck0 still rests at vdd and ck180 at 0 at ss, and ck0 is high 55.7% (100 kΩ) and 57.6% (30 kΩ) of the period at 2.2 ns, against 56.8% for the 5-fin buffer. The resistors were not adopted.

.. list-table::
   :header-rows: 1

   * - Corner
     - ck0 high, clk_buf deck
     - ck180 high, clk_buf deck
     - ck180 rise after ck0 rise
     - ck0 high, clk_div deck
   * - tt
     - 50.7%
     - 48.4%
     - 79.7 ps
     - 50.9%
   * - ss
     - 50.2%
     - 46.9%
     - 80.1 ps
     - 50.7%
   * - ff
     - 50.9%
     - 49.1%
     - 79.6 ps
     - 51.0%

In the lane, averaged over the run after the 2 ns idle time, ck0 is high 50.3% of the period at tt, 47.1% at ss and 50.9% at ff, and the ck180 rising edge follows the ck0 rising edge by 80.0 to 80.3 ps at tt, 81.1 to 82.5 ps at ss and 79.8 to 80.2 ps at ff.
