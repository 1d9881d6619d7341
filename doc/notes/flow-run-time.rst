Flow run time
=============

Cause
-----

The flow's run on ``kalvex_logic`` (14,339 cells after synthesis, 16,688 after placement; 1,300 of them flops, from ``regs`` 303, ``offset_cal`` 350, ``margin_scan`` 199, ``prbs`` 173, ``lms`` 67, ``deser`` 49 and ``sequencer`` 42) took about 17 minutes of wall time and 29 CPU minutes to reach detailed routing with two threads (``flow`` bench, ``signoff sim``). With the word logic more than 3 ns from closure, the repair after the clock tree took 5 minutes and the one in global routing 8, and an unbounded repair after the tree had run for 20 minutes without moving the worst slack by more than 0.2 ns. Each repair after placement was then bounded to 200 iterations (``flow/repair_bound.tcl``), the floorplan was widened to 30% utilization and a placement density of 0.50, and the flow moved to four threads.

A hand run of the ``flow`` bench at 35a37e0, on four threads in ``build/flow/bench`` of the main worktree, then took 2,093 s of wall time and 6,457 CPU seconds. Its logs show where the time went.

=====================  ======  ==============================================================
Step                   Wall s  Where it went
=====================  ======  ==============================================================
synthesis                  61  yosys and abc
floorplan                  60  four steps of about 10 s each besides their work
placement                 155  three of the five steps spent 40 s each, mostly in their reports
clock tree                 74  1,463 hold buffers, most of them on the outputs
global routing            196  133 s of pin access
detailed routing        1,408  97 s of pin access, then four passes from 2,743 violations
final report               75  extraction, drop analysis and pictures
=====================  ======  ==============================================================

Three causes stand out.

Every step ends with ``report_metrics``, which times the whole design again. The bench reads none of those reports. The route step's violation count in ``5_2_route.json`` comes from the router itself.

The clock-tree step repaired hold with both corners loaded in one OpenROAD session. There OpenSTA gives the word clock at its port the slow corner's latency at the fast corner too. On the routed layout of the same run, with both Liberty corners in one OpenSTA session, ``ckword`` reached its port 436.9 ps after the ``ckdiv`` edge at the fast corner, against 220.7 ps with the fast Liberty alone. The fast corner's hold checks of the outputs thus looked about 216 ps short, and the repair added chains of up to 15 BUFx2 to each output while the bench's own timing, one corner at a time, needed a fraction of that. Both corners do need some hold delay on the outputs, because the registers launch them about 100 ps (slow) and 45 ps (fast) before ``ckword`` reaches its port.

Detailed routing's first pass left about 0.2 violations for every net, spread over the whole core, so the second pass reroutes nearly every routing window. Most were end-of-line keep-out and spacing conflicts on M2 at the pin access of a few complex cells. A global route of the clock-tree result of ``build/flow/bench1`` with M2 at a fifth of its tracks, followed by the router's first pass alone in ``build/flow/probe``, left 1,824 violations at these cells.

===============  =========  ==========  ===================================
Cell             Instances  Violations  Main kind
===============  =========  ==========  ===================================
AO221x1                119         208  M2 end-of-line keep-out
AO222x2                 26          40  M2 end-of-line keep-out
OA222x2                 15          14  M2 end-of-line keep-out
AO32x1                 286         184  M2 end-of-line keep-out
OAI22x1                 30          14  spacing
OA211x2                328         136  M2 end-of-line keep-out
DFFHQx4              1,149         191  M1 spacing to the clock net's via
AO21x1               1,021         152  M2 end-of-line keep-out
===============  =========  ==========  ===================================

Almost a third of all were rechecks at the edges of routing windows.

Settings tried
--------------

The settings below were tried in a separate worktree, each on top of those above it, and none of them is in the flow as released.

==================================================  ===================================================================================
Setting                                             Effect
==================================================  ===================================================================================
``SKIP_REPORT_METRICS = 1``                         no timing report at the end of each step
``CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1``          a free site on either side of each cell, so pin access took 11 s and 10 s instead of 133 s and 97 s
setup repair only with both corners                 ``repair_timing_helper`` passes ``-setup`` in the clock-tree and global-route sessions
``kalvex_hold`` after the clock tree                hold repair in two sessions of one corner each, fast and then slow (``flow/hold_repair.tcl``)
``HOLD_SLACK_MARGIN = 25``                          routing took 13 to 22 ps off the hold slack that the repair left
``TNS_END_PERCENT = 100``                           setup repair brings every endpoint to the 30 ps margin, not the worst 5%
``DONT_USE_CELLS``                                  AO221x1, AO222x2, OA222x2, AO32x1, OAI22x1 and OA211x2 left out of synthesis
``FASTROUTE_TCL``                                   the global router keeps a fifth of M2's tracks and routes the longer runs on M4
``MAX_ROUTING_LAYER = M5``                          no routing on M6 and M7, which global routing had left nearly empty
``PWR_NETS_VOLTAGES`` empty                         no drop analysis in the final report, with ``GND_NETS_VOLTAGES`` empty too
==================================================  ===================================================================================

In that worktree ``flow/run.sh`` ran the flow up to the clock tree, then ``kalvex_hold``, then the rest. The hold sessions read ``flow/kalvex.sdc`` with ``KALVEX_CORNER`` set, as the bench does, and their result replaced ``4_cts.odb``.

The bench needs an absolute ``SIGNOFF_DIR``. With a relative one it runs OpenSTA in that folder on a script path that no longer resolves, and the pending list holds this as ``flow_bench_relative_folder``.

Runs
----

Each of the first five rows is a run of the ``flow`` bench on four threads in its own folder under ``build/flow``, on the RTL of 35a37e0, with the settings of the rows above it and the change named. The last two are hand runs on the RTL with the PRBS, count, loop-setting and dead-input repairs (``repaired`` in the table), with the settings of 35a37e0 and with those of ``bench2``. Route is the wall time of ``5_2_route``, and first pass the violations that its first pass left.

==========  =======================================  ======  =====  ==========  ======  ==========  ==========  ==========  ==========  ==========
Folder      Change                                   Wall s  Route  First pass  Cells   Violations  Setup slow  Hold slow   Setup fast  Hold fast
==========  =======================================  ======  =====  ==========  ======  ==========  ==========  ==========  ==========  ==========
bench       35a37e0, main worktree                    2,093  1,408       2,743  11,973           0    13.6 ps     34.1 ps    350.5 ps     13.1 ps
bench1      reports off, padding, hold by corner      1,723  1,333       2,409  10,901           0    14.1 ps     −2.9 ps    350.6 ps      2.3 ps
bench2      hold margin 25 ps, TNS 100%, cells, M2    1,892  1,482       1,567  11,076           0    33.5 ps      7.4 ps    352.6 ps     10.8 ps
bench3      routing layers up to M5                   1,757  1,378       1,399  11,083           0    45.0 ps      3.0 ps    346.1 ps      6.2 ps
bench4      density 0.40, placement padding, 30 ps    1,385  1,008       1,364  11,092           0     27.9 ps     −1.6 ps    335.2 ps      2.0 ps
newrtl      repaired, settings of 35a37e0             2,923  2,128       3,030  14,216           0     11.3 ps     31.8 ps    347.7 ps     12.0 ps
val         repaired, settings of bench2              1,507  1,071       1,685  13,130           0     39.6 ps     −0.2 ps    365.1 ps     −0.6 ps
==========  =======================================  ======  =====  ==========  ======  ==========  ==========  ==========  ==========  ==========

In ``bench1`` the hold sessions added 360 and 31 buffers instead of 1,463, and the steps before routing took 5.9 minutes instead of 11. The slow corner's hold missed by 2.9 ps at ``pattern[6]``, which the slow session had left at 10 ps on the placement's parasitics. Routing passed 2,409, 272, 151, 5 and 0 violations in 6.4, 8.8, 4.3, 2.0 and 0.1 minutes.

In ``bench2`` the hold sessions added 531 and 4 buffers. Routing's first two passes took 5.3 and 7.7 minutes, against 6.4 and 8.8, and left 1,567 and 115 violations. The last four violations, at the M3 pad of a supply via between M2 and M5 and at one M2 line end, then held for three more passes, and a pass with wider windows took 4.3 minutes to clear them. Routing as a whole therefore took longer than in ``bench1``.

In ``bench3`` the first two passes took 5.6 and 6.8 minutes and left 1,399 and 93 violations. Another flow routed on four threads of the same machine for most of that time. The last two violations were again spacing on M3 to the pads of the supply vias, and the pass with wider windows took 5.1 minutes.

``bench4`` added a placement density of 0.40 instead of 0.50, a free site on either side of each cell in global placement too, and a hold margin of 30 ps. Routing cleared its violations in three passes, 1,364, 77 and 0, in 16.1 minutes, and the flow took 1,385 s while other work kept the machine's load near 12. The slow corner's hold missed by 1.6 ps at ``bus_rdata[19]``, because ``ckword`` reached its port 462 ps after the ``ckdiv`` edge against the 437 ps that the hold sessions saw. The setup repair in global routing and the routed wires lengthened the word clock's path to its port after hold was repaired. These settings are not kept, and the flow keeps those of ``bench3``. Hold of the outputs needs its repair after the last change to that path, or a margin above the 25 ps of that shift.

The flow stays above the aim of 15 minutes. The steps other than detailed routing now take about 7 minutes. Detailed routing's first pass leaves violations in nearly every routing window, so its second pass reroutes almost the whole core, and the two take 12 to 14 minutes on four threads. The last few violations sit at the pads of the supply vias between M2 and M5 and cost another 2 to 5 minutes. The router skips windows without violations from its second pass on, so routing gets much shorter only once the first pass leaves a few hundred violations or fewer.

A single global route of ``bench1``'s clock-tree result with M2 at a fifth of its tracks, followed by the router's first pass alone, left 1,824 violations instead of 2,409 in 5.7 minutes instead of 6.4.

Result
------

The repaired RTL adds 177 flops (the 48-bit bit count and its copy for the bus, and the adaptation's window totals) and grows the routed netlist from 11,973 to 14,216 cells. ``newrtl`` ran it with the settings of 35a37e0 on three threads while another flow shared the machine, and met all six rows. ``val`` ran it with the settings of ``bench2`` in a separate worktree on four threads and missed hold by 0.2 ps at the slow corner and 0.6 ps at the fast one. The hold repair there is judged on the placement's parasitics, and routing and the later setup repair move the word clock's path to the outputs after it, so its margin is too thin for a design that keeps growing. The released flow therefore keeps the settings of 35a37e0, with the hold over-repair of the outputs. Its run time stays above the aim of 15 minutes, and ``ci_time`` on the pending list gives the CI run's figures. A hold repair of the outputs after global routing, one corner to a session, is the next attempt, with the other settings above.
