CTLE at the low-passive crossings
=================================

Design
------

The degeneration capacitor of code bit 2 (C11, C12) is 105 fF a side, seven units of 15 fF instead of four, and its switches N12 and N13 have 224 fins to keep the same on resistance per farad. Bits 0 and 1, the shunt branches, the fixed 85 fF and the input divider are those of the pad-input design (see CTLE input at the pad). Codes 4 to 7 therefore peak more than before while codes 0 to 3 are unchanged.

Cause
-----

With the passives at 0.8 of their value, every zero of the CTLE sits 1.56 times higher than at tt, so each code gives less boost. The shunt branches are resistors too, so the divider ratio of each code does not move. Code 7 then had too little peaking for the channel, training took it with no higher code left, and the lane's eye missed 60 mV at the three crossings with the passives at 0.8. The figures of the last ``make crossings`` run (see Crossed corners, Bench results) were the starting point.

============================================  ========  =========  ======
Crossing                                      Lane eye  CTLE code  Errors
============================================  ========  =========  ======
fast and hot at low supply (fast_hot)         55.06 mV  7          0
passives low (passives_low)                   58.05 mV  7          0
slow with passives low (slow_passives_low)    37.27 mV  7          0
============================================  ========  =========  ======

Each attempt below adds boost through code bit 2 only, so the ss corner, which trains code 2, keeps its response. The limit on that step is the gain stage at ss, whose worst code is code 7. A larger step raises its PRBS7 output there until the linear margin of 1 dB is lost.

Attempts
--------

Every figure is from ``signoff sim`` of one bench at one corner, on commit 2cb9087 with the attempt's change to the cell, with the crossings taken from the configuration that ``python -m kalvex.crossings config`` writes beside ``signoff/kalvex.toml``. The run folders are under ``build/`` of the working tree and are named in each table.

1. C11 and C12 at 90 fF (six units instead of four), with N12 and N13 scaled to 192 fins. Codes 4 to 7 gain 30 fF a side.

   =========================  ==========  =========  ==============  ======================================
   Corner                     Lane eye    CTLE code  Model error     Run folder
   =========================  ==========  =========  ==============  ======================================
   fast_hot                   58.74 mV    6          0.36%           lowpass-lane-fast_hot-a1
   passives_low               62.72 mV    5          0.05%           lowpass-lane-passives_low-a1
   slow_passives_low          39.79 mV    7          0.60%           lowpass-lane-slow_passives_low-a1
   tt                         104.28 mV   4          1.40%           lowpass-lane-tt-a1
   ss                         101.01 mV   2          1.41%           lowpass-lane-ss-a1
   ff                         82.86 mV    4          0.21%           lowpass-lane-ff-a1
   =========================  ==========  =========  ==============  ======================================

   Every lane run made no error in 254 bits. At ss the gain stage's worst code is 7, with 370.4 mVppd on PRBS7, a linear margin of 1.50 dB and a linear headroom of 3.87 dB (lowpass-gainstage-ss-a1). At ff it is code 0, with 1.89 dB and 7.28 dB (lowpass-gainstage-ff-a1). The ctle bench gave a tail headroom of 94.97, 45.63 and 134.88 mV and a peaking gap of 1.99, 2.46 and 1.82 dB at tt, ss and ff (lowpass-ctle-CORNER-a1). The budget bench at ss gave a vertical margin of 58.57 mV (lowpass-budget-ss-a1). Every other row of these benches at tt, ss and ff was met, apart from the own row ``main_cursor_over_noise`` and the stretch row ``varactor_widening`` at ss (21.5%), which the CTLE does not set. Passives low is lifted above 60 mV, and fast and hot is not.

2. C11 and C12 at 120 fF (eight units), with N12 and N13 at 256 fins.

   =========================  ==========  =========  ==============  ======================================
   Corner                     Lane eye    CTLE code  Model error     Run folder
   =========================  ==========  =========  ==============  ======================================
   fast_hot                   63.63 mV    4          0.30%           lowpass-lane-fast_hot-a2
   passives_low               66.97 mV    4          0.01%           lowpass-lane-passives_low-a2
   =========================  ==========  =========  ==============  ======================================

   Both crossings train code 4 and pass 60 mV, but the gain stage at ss loses its linear margin. Code 7 gives 397.5 mVppd on PRBS7, a linear margin of 0.89 dB (1 dB needed) and a linear headroom of 3.26 dB (lowpass-gainstage-ss-a2). Code 6 is at 1.03 dB and code 4 at 1.38 dB. This attempt was not run at tt, ss and ff with the lane, ctle or budget benches.

3. C11 and C12 at 105 fF (seven units), with N12 and N13 at 224 fins. This is the design now in the cell.

   =========================  ==========  =========  ==============  ======================================
   Corner                     Lane eye    CTLE code  Model error     Run folder
   =========================  ==========  =========  ==============  ======================================
   fast_hot                   61.12 mV    5          0.13%           lowpass-lane-fast_hot-a3
   passives_low               64.58 mV    5          0.08%           lowpass-lane-passives_low-a3
   slow_passives_low          40.18 mV    7          0.48%           lowpass-lane-slow_passives_low-a3
   tt                         104.53 mV   4          1.79%           lowpass-lane-tt-a3
   ss                         101.07 mV   2          1.44%           lowpass-lane-ss-a3
   ff                         84.47 mV    4          0.17%           lowpass-lane-ff-a3
   =========================  ==========  =========  ==============  ======================================

   Every lane run made no error in 254 bits, and every row of the lane bench was met apart from the own row ``main_cursor_over_noise``, which is missed at every corner with or without this change (see CTLE input at the pad, Main cursor over noise). At ss the gain stage's worst code is 7, with 384.3 mVppd on PRBS7, a linear margin of 1.18 dB and a linear headroom of 3.55 dB (lowpass-gainstage-ss-a3). At ff it is code 0, with 1.88 dB and 7.28 dB (lowpass-gainstage-ff-a3). The ctle bench gave a tail headroom of 94.98, 45.70 and 134.88 mV and a peaking gap of 1.99, 2.46 and 1.82 dB at tt, ss and ff (lowpass-ctle-CORNER-a3). The budget bench at ss gave a vertical margin of 58.74 mV (lowpass-budget-ss-a3). Training takes code 4 at tt and ff, where the pad-input design took codes 3 and 5. Every other row of these benches was met, apart from the stretch row ``varactor_widening`` at ss (21.5%), which the CTLE does not set.

Attempt 3 meets every row above at tt, ss and ff and lifts fast and hot and passives low above 60 mV, so it is the design in the cell. Attempt 2 gives more eye at both crossings, but not within the gain stage's linear range at ss.

Open points
-----------

Slow with passives low stays well short of 60 mV. It still trains code 7, with an eye of 39.79 mV with attempt 1 and 40.18 mV with attempt 3. Those are the only runs made at that crossing. More boost at the top code also raises the gain stage's PRBS7 output at ss, where code 7 is its worst code with 1.18 dB of linear margin, so no attempt went further at this crossing.

The other three crossings (slow_cold, passives_high and fast_passives_high) were not run with any attempt, and neither were the gainstage, dfe and slicer benches at any crossing, so Crossed corners still shows the cell before this change. The lane bench with doubled wire loads and the budget bench at tt and ff were not run either.
