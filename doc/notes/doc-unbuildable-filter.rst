Offset loop filter that could not be built
==========================================

Cause
-----

The offset loop low-passed the output of its DC amplifier through 56 MΩ and 60 pF per side before the subtracting pair (the design review of the trained lane, finding D8). Neither part can be built. A 60 pF MOS capacitor leaks 0.16 to 0.4 µA, which is volts across 56 MΩ, and 56 MΩ is about 100,000 squares of resistor.

The same filter set the offset's settling after ``cal`` switches. The DC amplifier, with a gain of about 141, clipped on the jump, so the filter charged through its own 3.4 ms pole towards the amplifier's limit, and the offset fell 3 to 9 times slower than the loop's small-signal corner implies (note "Offset loop settling after cal at fast with passives high"). The CI run of f980ded gave a settling constant ``loop_tau`` of 545 µs at ss for a 6.0 mV jump, against a corner of 0.98 kHz (162 µs).

Fix
---

The low-pass is now an active integrator. R7 and R8 (2 MΩ) take the stage output into the amplifier's inputs ``xp`` and ``xn``, and C1 and C2 (10 pF) feed the amplifier's inverting outputs back to them. The amplifier is two stages: the first has no diode in its load, and the second has a 1-fin diode beside a 55-fin source whose gate sits on the common mode, for 48.0, 45.9 and 47.2 dB in all at tt, ss and ff (``benches/blocks/doc.sp``, hand runs). Its inputs hardly move, so the sense stays linear on any offset the loop can correct, and its outputs ``bp`` and ``bn`` drive the subtracting pair directly. R9 is 4 kΩ. The loop's corner is about its gain from ``bp`` − ``bn`` back to the stage output over 2π·R7·C1, and its DC gain is that gain times the amplifier's. The third amplifier stage is gone, which saves 40 µA.

The offset loop bench gave these figures (``signoff sim signoff/kalvex.toml offset_loop --corner CORNER``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain
     - Closed-loop corner
     - Offset removed
   * - tt
     - 55.3
     - 1.78 kHz
     - 98.0%
   * - ss
     - 33.7
     - 0.96 kHz
     - 96.6%
   * - ff
     - 55.6
     - 3.07 kHz
     - 98.1%

The settling after ``cal`` is now set by the loop's closed-loop pole. The ``cal_settling`` bench measures it on the CTLE, gain stage and loaded summers, with the integrator's four nodes held at their state with ``cal`` released:

.. list-table::
   :header-rows: 1

   * - Corner
     - Jump
     - Small-signal time constant
     - ``loop_tau``
     - Reset ``CAL_WAIT`` over ``loop_tau``
   * - tt
     - 8.33 mV
     - 87.9 µs
     - 93.1 µs
     - 19.3
   * - ss
     - 6.04 mV
     - 161.0 µs
     - 171.7 µs
     - 10.5
   * - ff
     - 9.36 mV
     - 51.5 µs
     - 54.4 µs
     - 33.1

``loop_tau`` is within 7% of the small-signal time constant at every corner, and at ss it fell from 545 to 172 µs. The reset ``CAL_WAIT`` of 1.8 ms was kept.

The offset loop bench also prints the loop's capacitance and an area estimate. The MOS density is that of a 1000-fin ``nmos_lvt`` in the kit's models at the bias across C1 (59 mV at tt), over a footprint of 27 nm × 54 nm a fin, the fin pitch times the gate pitch. Both plates of every loop capacitor sit within 0.1 V of each other, so the capacitors are depleted and get about a third of the 42.3 fF/µm² that the same device gives at 0.5 V (hand run), the bias of the former capacitors to ground. The resistors are counted at 500 Ω a square, each square 0.2 µm wide with a 0.2 µm space. At tt, with the passives at their drawn values:

.. list-table::
   :header-rows: 1

   * - Figure
     - Loop as built
     - Former loop, same basis
   * - Largest capacitor
     - 10 pF
     - 60 pF
   * - Capacitance
     - 22 pF (C1 to C4)
     - 120 pF
   * - MOS density
     - 15.5 fF/µm²
     - 42.3 fF/µm²
   * - Capacitor area
     - 1,420 µm²
     - 2,840 µm²
   * - Largest resistor
     - 2 MΩ
     - 56 MΩ
   * - Resistance
     - 8.01 MΩ
     - 118 MΩ
   * - Resistor squares
     - 16,020
     - 236,000
   * - Resistor area
     - 1,280 µm²
     - 18,900 µm²
   * - Total
     - 2,700 µm²
     - 21,700 µm²

A 1000-fin device in the same models leaks 4.7 pA at 60 mV, so a 10 pF capacitor at C1's bias leaks about 2 nA. The two sides leak alike, and only their difference reaches the output, as that difference times R7.
