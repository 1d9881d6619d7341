Summer gain and current for the present main cursor
===================================================

Cause
-----

The summer's gain of about 0.57 (R3 at 390 Ω, -4.8 dB at tt) was set when the main cursor reached 202 mV against the error threshold's full scale of about 189 mV (note "Summer gain against the threshold range"). The linear chain now gives a main cursor of 33 to 97 mV at the summer output over the corners and crossings, and the highest trained data level is code 31 of 63, yet the two summers drew 5.83 of the lane's 14.87 mA at tt (design review, finding F3). About 1.76 mA of that bought nothing. Each tap DAC sent the current of every cleared bit through a second switch into a node that two 48-fin devices returned to vdd, so each summer drew its full DAC current of 0.90 mA whatever the codes, while training sets tap 1 to 2 to 8 and tap 2 to 0.

Fix
---

A cleared bit now only opens its switch, so its unit source draws no current. The second switch of each bit, the code inverter that drove it and the two return devices (N5, N6) are removed, 38 devices in all. The selected current takes the same path as before, so the tap weights, the output common mode, the gain and the margins with both taps at full scale are unchanged to within 0.1 mV and 0.01 dB, and the input at 1 dB compression moves by 8 mVppd at most (summer design deck at tt, ss, ff and the four crossings, hand runs). The tap settling in the same deck is 0.1 to 0.2 ps shorter. Note that a summer's supply current now follows the tap codes, from 1.99 mA with both taps cleared to 2.88 mA with both at full scale at tt, which is what it drew at every code before.

The gain stays at 0.57. The largest trained main cursor is 97.5 mV (lane fit at passives high, data level code 30), and 1.6 times that is 156 mV, about code 48, which leaves room for a CTLE that takes the whole pad swing. Unity gain would put today's largest main cursor near code 52 and 1.6 times it at 271 mV, beyond the 63 codes. About 0.73 is the highest gain at which 1.6 times the largest cursor stays within full scale.

The figures below are from the lane bench on this change (``signoff sim signoff/kalvex.toml lane --corner tt``, and the crossings through the configuration that ``make crossings`` writes). The data level before is that of the CI run of d23a095 at tt, ss and ff and of the crossings page's runs on 7bf02d8. At tt the summers drew 5.83 mA and the lane 0.833 pJ/bit in that CI run.

=====================  ===========  ============  ========  ==========  ===========  ============
Corner                 Summers      Energy        Eye       Main        Data level   Data level
                       (two)        per bit       height    cursor      code         code before
=====================  ===========  ============  ========  ==========  ===========  ============
tt                     4.07 mA      0.735 pJ/bit  99.2 mV   63.5 mV     21           21
ss                     3.39 mA      0.592 pJ/bit  72.9 mV   53.0 mV     18           17
ff                     5.20 mA      0.959 pJ/bit  85.2 mV   52.1 mV     17           17
slow and cold          3.28 mA      0.572 pJ/bit  118.5 mV  86.7 mV     30           30
fast and hot           5.11 mA      0.850 pJ/bit  53.0 mV   33.3 mV     11           11
passives high          3.46 mA      0.648 pJ/bit  130.0 mV  97.5 mV     30           31
passives low           4.98 mA      0.864 pJ/bit  59.1 mV   36.5 mV     13           12
=====================  ===========  ============  ========  ==========  ===========  ============

The main cursor is the lane's least-squares fit. No data level reached full scale. The eyes at fast and hot (53.0 mV) and passives low (59.1 mV) are below 60 mV as they were before the change, and stay on the pending list with the crossings.

Attempts
--------

A first attempt also halved the current of the main pair at the same gain and output swing. The loads went to 274 Ω, the main pair to 112 fins, its tails to 108 fins and R3 to 780 Ω, and a local mirror from ``nb`` set each DAC unit to half its current, so the tap steps stayed near 1.3 and 0.65 mV. In the summer design deck at tt (hand run) it kept the gain (-4.79 dB), the 1 dB compression point (908 mVppd in) and the main tail margins, and the main pair's margin with both taps at full scale within 1 mV. A summer drew 1.35 mA with tap 1 at full scale against 2.58 mA. It was not kept, for two reasons.

* The summer's own output noise rose from 0.87 to 1.03 mV rms over 10 MHz to 300 GHz (0.51 to 0.69 mV up to 30 GHz), from a noise analysis of the same deck with noiseless source resistors. The summer makes 15% of the noise at its output at ss (design review, finding F1), so the lane's 1.93 mV rms at tt would rise by about 4% where the main cursor over the noise is already only about 33.
* The -3 dB bandwidth at the pins fell from 111 to 46 GHz, because the fixed load of the slicers, the tap pairs and the route sat on twice the resistance.

The lane's energy is 0.735 pJ/bit at tt against the 1.5 pJ/bit limit without that cut, so the main pair keeps its current.
