CTLE tails out of saturation and swamping the degeneration
==========================================================

Cause
-----

The CTLE's input common mode was the termination's centre tap at 0.5 V, so with a VGS of about 0.35 V the sources of the input pair sat at 0.15 V. The 224-fin tails need about 0.13 V at ss, and the longest PRBS7 runs move each source by tens of millivolts, so at ss the tails left saturation on data. Near the edge of saturation a 20 nm tail has an output resistance of only 0.5 to 0.8 kΩ at 1 mA, below half of the 3.2 kΩ degeneration resistor, so the tails set the degeneration and not R3. Code 7 peaked 9.0, 12.3 and 14.2 dB at ss, tt and ff where ideal tails give about 21 dB, and the code range moved the DC gain by only 1.2 dB at ss.

The ratio of tail output resistance to degeneration does not scale away. The output resistance is the device's Early voltage over the current, and a DC gain set by the load over the degeneration fixes the degeneration times the current at about 0.8 V, so a 20 nm device needs 2 V or more of Early voltage and a cascode needs headroom that a 0.665 V supply does not have.

Attempts
--------

The ctle deck (benches/blocks/ctle.sp) prints each tail's VDS less its saturation voltage and the peaking of every code beside a copy whose tails are ideal current sources. The attempts below were hand runs of that deck or an experimental copy of the cell at each corner.

1. The centre tap alone, raised from 0.5 to 0.59 V with the old cell: the tail output resistance at tt rose from 0.71 to 1.58 kΩ and the DC gain of code 7 fell from -9.9 to -13.7 dB, but the tails still carried half of the degeneration.
2. Stacked tails, two 20 nm devices of 448 fins in series on one gate: 3.4 kΩ at 0.25 V at ss against 2.1 kΩ for one device, but the stack took only 0.88 mA at ss from the same mirror, and its upper device was 32 mV out of saturation on a 450 mVppd square at the pins.
3. One fixed degeneration resistor of 1.4 kΩ with the centre tap at 0.85 to 0.90 of VDD: the peaking of code 7 stayed 3.0 to 3.6 dB below the ideal-tail copy at ss, and the input pair left saturation on the same square.

Fix
---

The termination's 50 Ω legs are split into two 25 Ω halves and the CTLE takes its input at the tap, so it sees half of the pad swing. The centre tap is raised to 0.86 of VDD (2 kΩ over 12 kΩ, 50 µA), which puts the tail VDS near 0.24 V at tt and 0.21 V at ss. The degeneration is one 1.0 kΩ resistor, 500 Ω a side against about 1.8 kΩ of tail output resistance, and the code switches only capacitors, so every code has the same DC gain and the code moves the zero. The loads went to 185 Ω for a 0.49 V output common mode at tt, and the output capacitors to 55 fF. The return loss is unchanged to within 0.5 dB, since the pads and the 50 Ω legs set it.

The code adds 45, 90 and 180 fF a side to a fixed 60 fF. Larger units of 65 and 90 fF raised the model's main cursor by 1.5 and 3 dB at tt, but the larger swing left the gain stage less room below its linear range, so 45 fF was kept (doc/notes/gain_cell-expansion.rst).

The ctle bench (``signoff sim signoff/kalvex.toml ctle --corner tt``, and likewise at ss and ff) gives a tail headroom of 90, 45 and 129 mV at tt, ss and ff on the longest runs through the channel, and code 7 peaks 1.9, 2.4 and 1.8 dB below the ideal-tail copy. Code 7 peaks 10.4, 9.4 and 10.6 dB at 7.4, 5.0 and 11.4 GHz, and code 0 peaks 4.1 to 5.1 dB. The gain stage bench's ramp now runs to 1 V a side, because through the tap the old ramp no longer reached the stage's compression point.

The tap has since given way to a divider inside the CTLE that passes the whole pad swing above 1 GHz (see CTLE input at the pad). The tails keep the same input common mode, and the gates take 0.65 of the pad swing at low frequency at code 0 and about 0.43 at code 7, against 0.5 at the tap.
