Summer compression below 450 mVppd
==================================

The main path reaches its 1 dB compression point at an input of 296 mVppd at tt (318 mVppd at ss, 290 mVppd at ff), measured at the summer pins in benches/blocks/summer.sp. At 450 mVppd the gain is 2.7 dB below its small-signal value. This is still open.

The limit comes from the current budget. The total tail current times one load resistor is held at 320 to 340 mV, and each tap DAC needs 76 mV of it at full scale (63 steps of 1.2 mV). About 180 mV is left for the main pair, and that is the largest differential output it can give. A unity-gain path that stays linear to 225 mV peak needs a main I·R well above 225 mV.

Meeting 450 mVppd needs a change to the budget, for example a larger total I·R (which lowers the lowest output below 0.34 V at ss), a smaller tap range, or a smaller signal at the summer input.
