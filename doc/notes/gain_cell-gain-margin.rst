Gain cell gain margin with the real load
========================================

The gain-stage bench loaded each output with 2 x 24 fins at a fixed source and drove the stage from a 205 ohm Thevenin source. Driven through rx_term and the CTLE, biased from rx_bias and loaded by both DFE halves (two summers and their four slicers), the cascade measured 7.12 dB and 27.4 GHz at ss (``signoff sim`` of the gainstage bench with ``--corner ss``), 0.12 dB above the specification's 7 dB. The crossed corner at ff, 0.665 V and 95 C gave the same 7.12 dB. The loss is a temperature effect, because gm/Id of the weak-inversion pairs falls by about a quarter from 25 C to 95 C, and the active feedback removes only part of it.

The feedback tail N13 was cut from 40 to 34 fins (0.2 mA to 0.17 mA), which trades bandwidth that the stage did not need for gain. With the same bench the cascade gives 8.22 dB and 24.4 GHz at ss, 10.24 dB and 36.6 GHz at tt, and 10.76 dB and 49.3 GHz at ff. The lowest gain over the crossed corners is 8.13 dB (tt with passives at 0.8), and compression stays at 568 mVppd or more.
