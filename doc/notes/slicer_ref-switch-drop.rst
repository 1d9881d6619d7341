Slicer reference switch drop
============================

The first cut sized the pmos steering switches at one twelfth of their cell width and the sign switches at 16 fins. At thr = 63 the signed node sat 100 mV below ``refn`` and the drain of the largest cell fell to 0.25 V, while the unit reference device ran with its drain at 0.55 V. The cells lost current as the code rose. The step averaged 2.75 mV against 3.03 mV at code 1, and the common mode moved by 13 mV with the code.

The steering switches were widened to half their cell width and the sign switches to 128 fins, so every cell drain stays within about 0.15 V of the reference drain. The worst DNL of the threshold DAC is now 0.006 LSB at tt, and the common mode moves by 5.6 mV over all threshold codes.
