Gain-stage bench stopped by destroying its own plot
===================================================

Cause
-----

The gainstage bench runs one PRBS7 transient for each of the CTLE's eight codes and ended each pass of that loop with ``destroy $curplot``, to keep the session's memory down. ngspice 45 then ended the bench with an abort (exit code -6) at the crossing of slow transistors with passives at 0.8 in ``make crossings``, and with a segmentation fault at ss on three gain-cell variants tried for noise (doc/notes/gain_cell-noise.rst), while the locked corners ran through on the committed cells. Signoff marks every row of a bench that stops as not measured, so the gain stage could not be judged at those points. A copy of the deck without that line ran through every code and every later analysis in each case, so the fault lies in freeing the current plot and depends on the deck's history, not on the circuit.

Fix
---

The loop keeps every plot. The bench then peaks at about 400 MB of resident memory and takes 130 to 140 CPU seconds at each locked corner (``signoff sim signoff/kalvex.toml gainstage --corner CORNER``, run on the fixed bench at tt, ss and ff). Every row of the bench gives the same figure as before at the three corners, and at slow transistors with passives at 0.8 the bench now runs to its end (doc/crossed_corners.rst).
