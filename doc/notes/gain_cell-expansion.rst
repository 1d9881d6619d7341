Gain stage expansive at data swing
==================================

Cause
-----

On the slow ramp of benches/gainstage.sp the stage's incremental gain at tt was 3.37 at zero, 5.2 at ±80 mV of output, 8.5 at ±160 mV and 6.8 at ±240 mV, and it fell only beyond ±300 mV. The 1 dB compression point (652 mVppd) hid a gain that rose by up to 8 dB, and the lane's PRBS7 cursors differed from the model's small-pulse cursors (h0 95 mV against 66 mV, h1 +12 to +20 mV against -2 mV).

The feedback pair N5/N6 was an undegenerated pair in weak inversion on an 80 µA tail. It steered its whole tail within about ±40 mV of cell output, so the feedback vanished at data swing and the cell's gain rose towards its open-loop value. The output pair then compressed near ±300 mV, where it carries about 90% of its tail, and the two effects met at the 1 dB point.

Attempts
--------

Every figure below is from a copy of the gainstage bench without its PRBS7 part, run by hand at one corner on a netlist of each variant cell, with the ramp's transfer curve written out. The linear range is the output range over which the incremental gain stays within ±1 dB of its value at zero.

=====================================================  ===========  ==========  ==============  ============
Variant                                                gain at tt   linear, tt  compression tt  linear, ss
=====================================================  ===========  ==========  ==============  ============
original cell                                          10.6 dB      80 mVppd    652 mVppd       100 mVppd
feedback tails 2 × 140 µA, 1.2 kΩ                      10.9 dB      202 mVppd   320 mVppd
feedback tails 2 × 80 µA, 3 kΩ, R1 540 Ω               16.0 dB      231 mVppd   354 mVppd
feedback tails 2 × 120 µA, 1.5 kΩ, R1 470 Ω            10.4 dB      184 mVppd   292 mVppd
as above, input tails 2 × 180 µA with 600 Ω            0.6 dB       182 mVppd   291 mVppd
input 52 fins, tails 2 × 240 µA with 200 Ω,            10.5 dB      519 mVppd   622 mVppd       373 mVppd
feedback tails 2 × 80 µA with 1 kΩ, R1 560 Ω
as above, feedback 800 Ω                               9.6 dB       299 mVppd   637 mVppd       435 mVppd
as above, feedback 900 Ω                               10.1 dB      348 mVppd   630 mVppd
=====================================================  ===========  ==========  ==============  ============

A linear feedback pair alone makes the stage compressive. The output pair of the last cell gives at most 2·I·R (about 660 mVppd), and a resistor-loaded pair's incremental gain at 90% of its tail is a fifth of its small-signal value, so with linear feedback the stage compresses near 350 mVppd. Stronger feedback also asks the input pair of the second cell for more current at a swing of ±0.18 V, which an undegenerated pair cannot give. Degenerating the input pair hard costs too much gain, because its current flows in R1 and R2, which must stay near 0.18 V of drop to hold the output tail's headroom.

Fix
---

Both pairs that carry signal current into the first-stage node have split tails with a resistor between their sources. The input pair N1/N2 has 52 fins on two 48-fin tails (N11 and N14, 0.24 mA each) with R5 of 200 Ω between them. The feedback pair N5/N6 keeps 28 fins and has two 16-fin tails (N13 and N15, 80 µA each) with R6 of 1 kΩ. R1 and R2 went from 650 to 560 Ω for 0.18 V of drop at 0.32 mA a side, which puts the first-stage nodes at 0.53 V at tt. The output pair, its tail and the varactors are unchanged.

The degenerated feedback pair keeps its gain to about ±0.2 V of output and fades beyond it, where its loss of feedback offsets the compression of the output pair. The stage is linear within ±1 dB to 519 mVppd at tt. At ss the output pair compresses earlier against the feedback's fade, and at ff the feedback fades early, so the range is 373 mVppd at ss and 351 mVppd at ff. A smaller R6 widens the range at ss and narrows it at tt (800 Ω gives 435 mVppd at ss and 299 mVppd at tt), so 1 kΩ was kept as the best worst case found.

The figures below are from the full gainstage bench (``signoff sim signoff/kalvex.toml gainstage --corner tt --out build/sim_gain_tt``, and likewise at ss and ff).

=====================================  ===========  ===========  ===========
Figure                                 tt           ss           ff
=====================================  ===========  ===========  ===========
gain                                   10.50 dB     8.28 dB      11.19 dB
bandwidth                              20.5 GHz     14.9 GHz     26.4 GHz
1 dB compression                       622 mVppd    516 mVppd    650 mVppd
linear range                           519 mVppd    373 mVppd    351 mVppd
PRBS7 output, worst code (7)           323 mVppd    289 mVppd    249 mVppd
linear headroom, worst code            5.7 dB       5.0 dB       8.3 dB
tail headroom                          50.5 mV      12.7 mV      85.1 mV
offset loop gain                       41.0         26.5         42.7
offset loop corner                     2.0 kHz      0.92 kHz     3.3 kHz
offset removed                         97.4%        95.9%        97.5%
varactor widening                      28.0%        19.8%        32.2%
=====================================  ===========  ===========  ===========

The worst tail is the input tail of the first cell at ss. Each cell draws 1.94 mA at tt, 0.16 mA more than before. Because the stage no longer expands, its PRBS7 output fell from 400 to 525 mVppd to 226 to 323 mVppd at tt.

A range of 600 mVppd at every corner, 90% of the last cell's 2·I·R, was not reached with any variant, and would need a larger I·R in the last cell than the 0.70 V supply leaves. The own row ``gainstage_linear_margin`` therefore holds what the lane needs: the linear range at least 1 dB above the stage's PRBS7 output at the worst CTLE code, at every corner.
