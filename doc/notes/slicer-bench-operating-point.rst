Slicer bench operating point
============================

Cause
-----

Every decision of the ``slicer`` and ``threshold`` benches is a short transient from a fresh operating point, so the operating point decides what the slicer remembers. Two faults were met, and the default tolerance was too loose for the search.

At the operating point the StrongARM is precharged, so ``set`` and ``reset`` are low and ``qp`` and ``qn`` are held only by the 1-fin keepers. Newton settled them at 0 V, at the supply or balanced at 0.32 V, depending on the input value. From the balanced point the output latch resolved at random during the decision and shifted the early split of ``outp - outn`` by several millivolts. At ss (seed 3, trim code -7) the decision then fell as the input rose, and the first run stopped with "the decision does not rise with the input".

At ff one operating point failed outright. After a one, with threshold code -48 and an input of -168.14 mV, dynamic gmin stepping, true gmin stepping and source stepping all failed, while the same input 1 µV away converged at once.

With the default ``reltol`` of 1e-3 a node near 0.53 V is solved only to about 0.5 mV, more than the 40 µV to which a flip is searched.

Fix
---

``.ic`` puts ``qp`` and ``qn`` at the previous bit, set by ``alterparam previous`` and ``reset``, so every run starts from a held output as in the lane. A run whose operating point fails is repeated 1 µV to either side, and the bench prints the count as ``repeated_runs`` (0 to 2 in the ``threshold`` runs and 0 to 3 in the ``slicer`` runs at ff). The decks set ``reltol=1e-5``. A seed's decisions are written to ``decisions.txt`` in its run folder.
