Flow abort in timing-driven placement
=====================================

Cause
-----

With the stock settings, global placement of ``kalvex_logic`` (about 16,000 cells on ASAP7) stopped at its first timing-driven iteration. The resizer's rebuffering called OpenSTA's required-time search, which failed an assertion in ``sta::RequiredCmp::requiredsSave`` and aborted OpenROAD with signal 6 (``make`` step ``3_3_place_gp``, both corners loaded, ``flow/run.sh``). An earlier cut that marked the word clock's root buffer ``dont_touch`` stopped in the same step with RSZ-3006, because the resizer could not buffer the divider's output net in front of it.

Fix
---

The flow configuration sets ``GPL_TIMING_DRIVEN = 0``, and the word clock's root cell is left free to resize. Placement is then wirelength-driven, and timing is repaired after placement, after the clock tree (``POST_CTS_TCL``) and in global routing as before. The step passed with these settings.
