Lane error threshold
====================

Cause
-----

The first lane run at tt set the error slicers' threshold at the data level, code 56 for a main cursor of 170 mV, and no error slicer fired in 254 bits. The check that each error bit belongs to its data bit then had nothing to catch. At 170 mV the StrongARM's reference pair is fully steered, so the real decision point lies above the data level, and the summer output is compressed near that level too.

Fix
---

The bench sets the error threshold at half the data level (code 28 at tt). Every one fires the error slicer there and no zero can, so an error stream paired with the wrong data bits shows on about half of the ones. The row ``error_alignment_teeth`` requires at least 20 error-slicer ones in the compared window, and the tt run gave 128.
