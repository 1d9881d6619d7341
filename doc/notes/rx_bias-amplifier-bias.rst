Error amplifier bias of rx_bias
===============================

Cause
-----

R1 was raised from 40 kΩ to 80 kΩ to halve the error amplifier's bias, about 8 µA of the lane's supply. The amplifier's gain fell with its current, and ``vr`` settled 1.6, 2.3 and 1.5 mV lower than before at tt, ss and ff (hand operating point of ``rx_bias`` alone). Every output of ``rx_bias`` is a copy of ``vr`` over R2, so every tail in the lane would have moved by 0.4 to 0.6%, which the front end's rows were not to see.

Fix
---

R1 stays at 40 kΩ. Only the branch that biases the slicer references was reduced (N16 and N17 to 2 fins, R7 to 6 kΩ), because its one load is the references' mirrors, which see the same gate voltage as before.
