Offset loop integrator round three stages
=========================================

Cause
-----

The first integrator took the sense through R7 into the three-stage DC amplifier of the former loop, with C1 from the third stage's inverting output back to ``xp``. Above a few kHz the 10 pF capacitor ties the output to the input, so the amplifier runs in unity feedback, and its three diode-loaded stages turn the phase by 180° near 100 MHz, where their gain is still well above one. A 1 mV step on the sense set the amplifier oscillating at about 100 MHz with ±150 mV between ``xp`` and ``xn`` (design deck, hand run at tt).

Fix
---

The amplifier is now two stages, and C3 and C4 (1 pF, each behind a 3 kΩ nulling resistor R10 or R11) compensate the second stage by Miller feedback to the first stage's outputs. The integrator's own loop was opened at the first stage's gates, with the gates driven and ``xp`` and ``xn`` loaded by equal gates (``benches/blocks/doc_loop.py``, hand runs at each corner on a copy of the cell's netlist). Its gain crosses one at 119, 54 and 249 MHz at tt, ss and ff with phase margins of 134°, 116° and 144°. The same 1 mV step now ramps the output at 1 mV per 20 µs (R7·C1) with 0.4 µV between the inputs and no ringing (``benches/blocks/doc.sp``, hand runs at each corner).
