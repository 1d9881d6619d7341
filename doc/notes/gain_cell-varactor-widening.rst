Varactor bandwidth widening
===========================

Each gain cell has two varactor pairs (N7 to N10), and each ties a first-stage node to the output that is in phase with it, across the second stage. With a second-stage gain A2, a pair of gate capacitance Cc puts (1 - A2)Cc on the first-stage node and (1 - 1/A2)Cc on the output. The pair therefore widens the cell only where the first-stage node sets its bandwidth and A2 is well above one.

Cause
-----

With the first sizing the varactors widened the gain stage by 1.4%, 1.3% and 1.1% at tt, ss and ff, against the specification's stretch goal of 25%. Two effects kept them weak.

Near zero bias an nmos_lvt varactor has only 0.021 fF of gate capacitance a fin at ss, against 0.05 fF a fin in inversion and 0.058 fF a fin of junction capacitance on its drain and source (an AC run of a 10-fin device at ss). Both nodes of a pair sit near 0.5 V, so the varactor cannot be biased into inversion.

In a two-node model of the cell, the varactors change the damping term of the denominator by Cc(G1 + G2 + gmf - gm2), where G1 and G2 are the first-stage and output conductances, gmf the feedback pair's transconductance and gm2 the output pair's. With 290 ohm first-stage loads, a 216-fin output pair and a 66-fin feedback pair at 0.17 mA, gm2 stood only about 1 mS above the sum at ss. The negative share on the first-stage node was then nearly offset by the positive share on the output, which carries both summers, and varactors of 64 fins measured 5% to 10% slower.

Fix
---

The cell was resized so that its first-stage node sets the bandwidth and gm2 stands well above the other conductances. The cell is overdamped without the varactors, and the varactors take up the damping.

======================  =====================  =====================
Devices                 First sizing           Now
======================  =====================  =====================
R1, R2                  290 ohm                650 ohm
N1, N2 (input pair)     99 fins                40 fins
N11 (input tail)        160 fins, 0.8 mA       72 fins, 0.36 mA
N3, N4 (output pair)    216 fins               378 fins
N12 (output tail)       280 fins, 1.4 mA       280 fins, 1.4 mA
N5, N6 (feedback pair)  66 fins                28 fins
N13 (feedback tail)     34 fins, 0.17 mA       16 fins, 80 uA
N7 to N10 (varactors)   8 fins                 80 fins
======================  =====================  =====================

The larger first-stage loads keep the 0.14 V drop at less than half the current, so G1 falls from 2.9 to 1.3 mS at ss. The smaller input pair sets the cell gain and loads the CTLE less. The output pair runs at 1.9 uA a fin, which raises gm2 to 10.7 mS at ss, against 5.4 mS for G1, G2 and gmf together. The second-stage gain is near 2.9 at ss. Each 80-fin pair adds 3.4 fF of gate capacitance between a first-stage node and the output at ss, which takes about 6.4 fF from a first-stage node of about 26 fF, a quarter of it. Varactors of 104 fins, near a third of the node, peaked the response by 1.2 dB at tt and 1.5 dB at ff, against 0.5 and 0.7 dB with 80 fins (AC runs of the gainstage bench's circuit). The two cells draw 3.58 mA at tt in the lane, against 4.56 mA before.

The gain stage bench (``signoff sim`` of the gainstage bench at each corner, with the new cell in the netlists) gives:

=====================================  =====================  =====================  =====================
Figure                                 tt                     ss                     ff
=====================================  =====================  =====================  =====================
gain                                   10.58 dB (10.24)       8.78 dB (8.22)         11.03 dB (10.76)
-3 dB bandwidth                        23.08 GHz (38.94)      15.87 GHz (25.70)      30.28 GHz (52.76)
varactors cut to one fin               18.49 GHz              13.19 GHz              23.77 GHz
varactor widening                      24.8%                  20.3%                  27.4%
output 1 dB compression                652 mVppd (626)        604 mVppd (568)        669 mVppd (647)
offset loop gain                       43.0 (41.3)            29.6 (27.7)            43.6 (42.2)
offset loop corner                     2.11 kHz (2.02)        1.02 kHz (0.96)        3.33 kHz (3.22)
worst tail margin                      65.7 mV (71.9)         31.1 mV (37.9)         99.2 mV (105)
=====================================  =====================  =====================  =====================

Figures in parentheses are those of the first sizing. The bench first cut the varactors to one fin but left the junction areas of 80 fins on their nodes, because the symbol computes them from the drawn fin count. That bare response was slower than a cell with no varactors and gave widenings of 35.7%, 32.5% and 37.4%. The bench now cuts the junction areas to one fin as well, and its bare response (18.49, 13.19 and 23.77 GHz) matches cells with no varactor devices at all (18.5, 13.2 and 23.8 GHz in AC runs of the same circuit). The varactors as drawn widen the stage by 24.8%, 20.3% and 27.4% at tt, ss and ff (``signoff sim signoff/kalvex.toml gainstage --corner CORNER``), so the stretch goal of 25% is met at ff only. Larger varactors cancel more of the first-stage node, but 104 fins already peaked the response by 1.2 to 1.5 dB.

The lighter input pair raises the CTLE's peaking by 0.1 to 0.2 dB and its peak frequency by about 2% when the CTLE drives the real gain stage. Code 7 then peaks at 6.03, 4.06 and 9.26 GHz at tt, ss and ff, against 5.95, 4.02 and 9.09 GHz before (AC runs of the gainstage bench's circuit with the code driven). The CTLE design deck loads the CTLE with its own replica of the gain cell input, so its figures do not change.

The lane and budget benches at each corner (``signoff sim`` of the lane and budget benches, with the new cell in the netlists) give:

=====================================  =====================  =====================  =====================
Figure                                 tt                     ss                     ff
=====================================  =====================  =====================  =====================
PRBS7 errors over bits compared        0 of 254 (0 of 254)    0 of 254 (0 of 254)    0 of 254 (0 of 254)
lane eye height                        235.8 mV (231)         203.2 mV (177)         271.6 mV (246)
model against lane eye                 8.6% (12.87%)          6.91% (7.14%)          9.35% (1.49%)
energy per bit                         0.799 pJ (0.855)
trained CTLE code, tap 1               4, 2 (5, 0)            4, 25 (6, 19)          6, 0 (7, 0)
vertical margin (model)                194.5 mV (209)         122.7 mV (131.8)       200.9 mV (209)
timing margin (model)                  0.729 UI (0.73)        0.597 UI (0.634)       0.770 UI (0.759)
wander (model)                         0.279 mV (0.289)       0.152 mV (0.129)       0.375 mV (0.301)
=====================================  =====================  =====================  =====================

The slower stage changes the pulse response at the slicer. The trained CTLE code falls by one or two, h1 at ss grows from 24.4 to 32.2 mV, which tap 1 cancels, and h2 shrinks from -11.2 to -5.8 mV. The transistor lane's eye grows at every corner, while the model's eye at 1e-12 at ss loses 9 mV and its timing margin 0.037 UI. With the first sizing and the same benches, the lane at ss gave 176.2 mV and the budget 131.8 mV and 0.634 UI, so the changes above come from the cell.

With every wire load doubled at ss (``signoff sim`` of the wireload bench, and of the gainstage bench with ``--at wirescale=2``), the stage gives 13.99 GHz against 19.56 GHz before (the widening, 27.2%, was read with the junctions of 80 fins left in the bare response). The lane has no errors over 254 bits and an eye of 197.9 mV (183.0), the model agrees within 10.45% (4.86%), and the model's vertical and timing margins are 109.6 mV (115.7) and 0.524 UI (0.605). The scan bench agrees within 0.24, 0.39 and 0.22 steps at tt, ss and ff (0.35, 0.38 and 0.57).
