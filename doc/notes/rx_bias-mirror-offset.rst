rx_bias output current error
============================

The first cut delivered 20.5 µA in every branch while R_ref carried 19.8 µA at tt. Two causes added up. The pass device N7 runs at a VDS of 0.30 V and the branch devices at 0.36 V, so channel-length modulation made the copies about 3 % high. The error amplifier also settled 4 mV below vbg, because its load mirror ran at unequal drain voltages.

A 3 kΩ resistor is placed in series with each branch (R3 to R7), which drops 60 mV and brings the branch VDS to that of N7. The load mirror N5 and N6 uses one fin each, so the diode side sits close to the output voltage, and the amplifier tail was raised to about 9 µA. The branches now carry 19.98 µA at tt, and the resistors track rscale, so the drop holds at every corner.
