Summer tap DAC compression at full scale
========================================

With 32-fin tap pairs the common source of a tap pair sat at 0.22 V at code 63 but near 0.49 V at code 1, because the pair carries almost no current at low codes. The binary tail devices therefore saw a VDS that fell as the code rose, and drain-induced barrier lowering cut their current. The step was 1.25 mV at code 1 but only 1.15 mV on average at code 63, so the full scale was 72.6 mV at tt.

The tap pairs were widened to 64 fins, which holds the common source near 0.30 V at full scale. The full scale is now 76.7 mV at tt (1.22 mV per step against 1.25 mV at code 1) and 73.7 mV at ss. The extra drain capacitance lowered the bandwidth at the summer pins from 65 GHz to 57 GHz at tt.
