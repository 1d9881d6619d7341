Tap 2 sign in the DFE half
==========================

The second post-cursor is negative at every corner, so tap 2 must take either sign. The sign is a static bit, ``tap2_neg``, that swaps the two decisions of the own data slicer before they reach the tap-2 pair of the summer. The summer itself is unchanged, so its tap weights, linearity and settling stay as the ``summer`` bench measures them.

Cause
-----

The first version swapped the decisions with two kit XOR gates (XOR2x1) in ``dfe_half``, each XOR taking one slicer output and ``tap2_neg``. The ``dfe`` bench then lost its operating point at ff: source stepping failed on the first transient and the transient operating point stopped with a time step too small (hand run, ``signoff sim`` of the dfe bench at ff). The same deck without the sign switch converges at ff. A second version with transmission gates and a kit inverter for the inverted sign got past the first transient but failed the same way on the second, and the lane decks could not use it at all, because their library holds no kit cells and the clock run stopped on an unknown subcircuit.

Fix
---

Four transmission gates of 2-fin devices swap the decisions, and the inverted sign comes from a 2-fin inverter of the project's own devices, all on the summer's supply. The gates are passive, so the slicer outputs see no added gain stage, and with the project's inverter the dfe deck converges at ff. The gates add their resistance only to the tap-2 path, which has two UI to settle. Gates of 4-fin devices loaded the slicer outputs more than the summer's 32-fin tap-2 gates had, and the tap-1 loop grew by 0.13 ps at tt and ff (0.5062 against 0.5046 UI at tt, 0.3831 against 0.3815 UI at ff). With 2-fin devices it is 0.5039, 0.7175 and 0.3813 UI at tt, ss and ff, against 0.5046, 0.7185 and 0.3815 UI without the sign switch (dfe bench, hand runs on this change and on the deck before it).
