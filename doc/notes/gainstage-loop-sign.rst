Offset loop fed back with the wrong sign
========================================

Cause
-----

The gainstage bench reads the offset loop gain from the path gain's drop between 10 MHz and 1 Hz, which is a ratio of magnitudes. With the DC amplifier's inputs swapped in ``doc`` the loop feeds back positively, yet the bench printed loop gains of 39.3, 25.7 and 40.2 at tt, ss and ff and every row of the bench was met. Only the output offset for a 10 mV threshold shift on a first-stage input device showed it: 121, 78 and 145 mV, against 0.84, 0.99 and 0.87 mV with the loop as drawn (``signoff sim`` of the gainstage bench on a patched copy of the project at each corner).

Fix
---

The bench now prints the share of that offset which the loop removes at the stage output, the output offset against the offset times the stage's mid-band gain, and the project's own row ``offset_removed`` holds it at 95% or more, the share that a loop gain of 20 gives. The loop as drawn removes 97.5%, 96.4% and 97.6% at tt, ss and ff (``signoff sim signoff/kalvex.toml gainstage --corner CORNER``). With the inputs swapped, the output offsets above are several times the open-loop offset, so the share is negative.
