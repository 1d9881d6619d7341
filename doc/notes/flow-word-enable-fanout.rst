Flow word enable folded into the data paths
===========================================

Cause
-----

The first cut of the single-clock word logic loaded every word register through an enable mux driven by ``word_en`` from ``deser``. The enable toggles on every ``ckdiv`` edge, so its paths keep a single ``ckdiv`` period (640 ps) while the data paths have two. After placement, with ideal clocks at the slow corner, 1,294 endpoints failed by up to 330 ps, every one of them on the enable. The one net reached about 1,300 flops through synthesis' fanout-10 trees of BUFx2, NAND2x1 and INVx1 cells, 430 ps from its flop to the last mux.

Seven copies of the enable, one a module, toggling in step from the same reset, cut the fanout but not the failure. Yosys and abc see the enable as one more input of each register's next-state function, and abc, which gives every input the same arrival time, folded it into the carry chains of the accumulators. At placement the enable of ``offset_cal`` still passed 16 cells of an incrementer chain into ``ones[3][18]`` and missed by 254 ps (OpenROAD on ``3_3_place_gp.odb`` of a ``flow/run.sh`` run, slow Liberty).

Fix
---

Every word module runs on its own gated copy of ``ckdiv`` from the kit's integrated clock gate (``clock_gate``, ICGx1), enabled by ``word_en``. The registers have no enable in their data path, so abc cannot fold one into it, and the single-cycle check is left to the gate's own enable pin. ``deser`` keeps its enable for its 32 word flops, whose next state is a plain copy of the bytes. After the clock tree, repair left no setup violation at the slow corner.
