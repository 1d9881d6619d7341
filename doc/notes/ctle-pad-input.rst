CTLE input at the pad
=====================

Design
------

The termination is back to one 50 Ω leg a side from the pad to the centre tap, and the CTLE takes its input on the pad side of the 40 Ω secondary ESD resistors. The centre tap stays at 0.86 of VDD, so the input common mode and the tails' operating point are those of the tap design (see CTLE tails out of saturation and swamping the degeneration).

The CTLE now opens with a passive divider ahead of its input pair. R12 and R13 (500 Ω) run from each input to its gate, C14 and C15 (300 fF) bypass them, and a shunt arm across the two gates sets the low-frequency share of the pad swing. Above the divider's zero near 1 GHz at tt the gates see the whole pad swing, and below it they see 0.65 of it at code 0. The input pair, its split tails, the 1.0 kΩ degeneration and the loads are unchanged, so the tails keep the headroom that the tap gave them while the pair gains up to 6 dB of signal above the zero.

Every code bit moves two things together:

===  ======================================  =============================
Bit  Shunt branch across the gates           Degeneration capacitor a side
===  ======================================  =============================
0    R15 + R16 (4.5 kΩ), PMOS N14 (2 fins)   C7, C8 (15 fF)
1    R17 + R18 (2.25 kΩ), PMOS N15 (4 fins)  C9, C10 (30 fF)
2    R19 + R20 (1.12 kΩ), PMOS N16 (8 fins)  C11, C12 (105 fF)
===  ======================================  =============================

Bit 2's capacitors were 60 fF in the design that the results below describe, and went to 105 fF so that the crossings with low passives keep their eye (see CTLE at the low-passive crossings), which moves the trained code at tt and ff to 4. The shunt branches lower the low-frequency gain by about 0.5 dB a step, and the capacitors lower the active zero, so a higher code tilts the response rather than only raising it. The fixed part is R14 (1.9 kΩ) and C5, C6 (85 fF). The PMOS switches sit at the differential ground of their branch, at the input common mode, where an NMOS switch would be off. N17 to N19 and N31 to N33 invert the code bits for them. Each switch is about half of its branch's resistance when on. The capacitor switches N8 to N13 keep the sizes that they had with units of 45 fF.

With capacitor codes alone, a higher code raised the main cursor and the eye with it, so training always took the largest boost. The shunt branches take signal away at low frequency as the zero falls, so the eye now peaks inside the code range.

Results
-------

Figures are from ``signoff sim signoff/kalvex.toml BENCH --corner CORNER`` (benches ctle, termination, gainstage, budget and lane) on the schematic of the commit that brought this design. The trained code, main cursor and eye are the lane bench's. Figures in parentheses are from the CI run of d23a095, with the CTLE at the tap.

===================================  =================  =================  =================
Figure                               tt                 ss                 ff
===================================  =================  =================  =================
CTLE tail headroom                   95.0 mV            45.5 mV            134.9 mV
CTLE code 7 peaking gap              1.99 dB            2.47 dB            1.82 dB
CTLE DC gain, code 0 to 7            -12.2 to -15.9 dB  -12.1 to -15.5 dB  -12.3 to -16.1 dB
CTLE peaking, code 0 to 7            9.6 to 15.8 dB     8.9 to 14.7 dB     9.7 to 16.0 dB
worst return loss                    -16.0 dB           -13.5 dB           -15.1 dB
gain stage PRBS7 output, worst code  320.1 mVppd        318.0 mVppd        280.9 mVppd
gain stage linear margin             4.19 dB            1.37 dB            1.89 dB
gain stage linear headroom           5.77 dB            4.19 dB            7.28 dB
trained CTLE code (before)           3 (7)              2 (7)              5 (7)
model h0 (before)                    61.0 (63.4) mV     55.1 (52.7) mV     47.2 (52.4) mV
lane eye (before)                    101.1 (99.2) mV    90.4 (73.0) mV     76.9 (85.2) mV
vertical margin (before)             58.7 (57.2) mV     49.1 (32.4) mV     36.1 (42.5) mV
timing margin (before)               0.650 (0.593) UI   0.630 (0.515) UI   0.601 (0.594) UI
===================================  =================  =================  =================

With every wire load doubled at ss (``signoff sim signoff/kalvex.toml wireload --corner ss``), the lane trained code 2 and made no error in 254 bits, with an eye of 85.3 mV (68.5 mV before) and a vertical margin of 46.8 mV (28.0 mV before).

The worst code of the gain stage's PRBS7 runs is code 7 at tt and ss. At ff it is code 0, because the small passives put the active zero high and code 0 keeps the most low-frequency gain.

The cal run of the ctle bench holds its time step to 1 ps. With only the 2 ps print step it stopped at 8.5 ns on a vanishing step at ff, first with 12-fin switches on the 15 fF unit and again with the final sizes.

Main cursor over noise
----------------------

Finding F1 of the design review (Review of the linear front end) asks for a main cursor of 50 or more times the rms noise at the summer output, at tt, ss and ff. This design does not reach it, and the figures below show why. They are hand runs of a noise deck built from the model's pulse deck (channel, rx_afe and both summers with their slicers), with the sparse solver, the output v(yp, yn) of the even summer and the noise integrated from 1 MHz to 100 GHz. The main cursor is the peak of the model's pulse response at the same code.

=========================  ======================  ======================  ======================
h0 / noise                 tt                      ss                      ff
=========================  ======================  ======================  ======================
tap design, code 7         32.1 (64.0 / 1.995 mV)  30.3 (53.6 / 1.770 mV)  25.4 (53.0 / 2.086 mV)
this design, trained code  30.9 (61.5 / 1.989 mV)  31.5 (55.7 / 1.767 mV)  22.8 (47.5 / 2.082 mV)
trained code               3                       2                       5
=========================  ======================  ======================  ======================

At tt the first gain cell makes 49.1% of the noise power at the summer output, the second 17.4%, the CTLE 16.6%, the summer 14.9% and the termination 1.2%. Within the CTLE, the tails make 40% and the loads 34%, while the input divider makes under 5%.

The noise made after the CTLE is set by the gain cells, so the ratio can only rise with the main cursor at the first gain cell's input. That cursor is capped by the gain stage's linear range. On PRBS7 the stage's output swing is close to 2·Σ|h|/0.57, where the h are the cursors at the summer output and 0.57 is the summer's gain, and at the trained codes h0 is about three quarters of Σ|h|. With the linear margin of 1 dB, the worst code may reach Σ|h| of about 132, 95 and 89 mV at tt, ss and ff (linear ranges of 518.7, 372.6 and 349.3 mVppd). Even if the trained code reached that swing, h0 would be about 99, 71 and 67 mV, a ratio near 50, 40 and 32. Reaching 50 at every corner needs a gain stage with a wider linear range at ss and ff, or less noise of its own.

Attempts
--------

Each attempt below was a hand run of the model's pulse deck on a copy of the cell, with the gain stage's PRBS7 output estimated as 2·Σ|h|/0.57. This estimate matched the gain stage bench within 1% at ss, and read 6% low at tt and 12% high at ff. The code is the one of the widest peak-distortion eye with unsigned taps on h1 and h2.

1. Divider of 500 Ω and 500 Ω with 200 fF, capacitor codes as before: code 7 gave h0 of 84.3 mV at tt, a ratio of 41.9, but Σ|h| of 120 mV at ss (about 420 mVppd at the gain stage against 373 mVppd of linear range), and training stayed at code 6 at ss and 7 at ff.
2. Divider of 300 Ω and 700 Ω with 200 fF, the same codes: h0 of 81.2 mV at ss with Σ|h| of 122 mV, and training at code 7.
3. Codes on the shunt arm alone, with 500 fF and a fixed 240 fF degeneration capacitor: training took code 0, the most signal, at ss and ff, and code 0 gave Σ|h| of 109 mV at ss.

The first cut of this design had C5 and C6 at 100 fF. The gain stage bench gave a linear margin of 0.99 dB at ss (code 7 at 331.9 mVppd against 371.9 mVppd), so they went to 85 fF.
