Slicer reference operating point at ff
======================================

Cause
-----

With the follower bias N6 cut to 1 fin (about 5 µA), the ``threshold`` bench at ff stopped on threshold code -1: the operating point failed with a time step too small after gmin and source stepping had both failed (``signoff sim signoff/kalvex.toml threshold --corner ff``). The same cell had met the bench at tt and ss. The unit gate then carried about 530 fins of gate from a follower at a quarter of its earlier current, and the follower loop gave gmin stepping no clear path.

Fix
---

N6 is back to 2 fins (about 10 µA) in both references. The ``threshold`` bench then ran through at ff, and on the final cell it gives a step of 3.09 mV and a DNL of 0.05 LSB there (``signoff sim`` of ``threshold`` at ff on commit 5593828). The 5 µA that this gives back in each reference is not worth a deck that may stop at one corner.
