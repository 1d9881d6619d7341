Flow word clock without a tree
==============================

Cause
-----

The word clock is divided from ckdiv by the ``deser.ckword`` flop. A generated clock on the flop's own output stops the tree builder, so the first cut put a buffer (``insert_buffer``, BUFx4) after the flop, moved the flop's 1,249 clock loads behind it and created ckword on its output. The tree builder then skipped the net with CTS-0105 ("already has clock buffer ckword_root"), and the buffer drove every word register alone. At the slow corner, after the tree, the buffer took 1336 ps and the word clock reached its registers about 1.8 ns after ckdiv. Every removal and hold check from the ckdiv domain into the word domain failed, the worst by 2060 ps at ``word_reset[0]`` (OpenROAD on ``4_cts.odb`` of the ``flow`` bench, slow Liberty).

Fix
---

``flow/post_synth.tcl`` places an AND2x2 gate with both inputs on the divider's output instead of a buffer, moves the clock loads behind it and reads the constraints again, so ckword is generated on ``ckword_root/Y``. The tree builder takes the gate's output net as the root of the word clock's own tree.

The gate was removed again when the word logic moved onto ``ckdiv`` with gated copies of it (doc/notes/flow-word-logic-timing.rst). ``ckword`` now clocks no flop inside the logic, so there is no tree to build for it.
