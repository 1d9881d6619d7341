CI over its CPU bound
=====================

Cause
-----

The whole CI run on a clean clone of f980ded took 11,865 CPU seconds (user and system, ``/usr/bin/time`` around .ci/run) against a bound of 10,800, and 2,307 s of wall time. The benches' own logs and run folders of that run put the CPU time, or the wall time for decks that print none, at about:

- flow 3,060 (its detailed route 2,351 on four threads)
- lane 1,510 at three corners, lane16 421, wireload 676
- dfe about 1,170 (390 s a corner) and demux about 720 (240 s a corner)
- budget 766, slicer 779, scan about 660, gainstage about 570, threshold 165
- the faults check 444 s of wall time, of which the budget bench at three corners for ``tap1_polarity`` and the gainstage bench at three corners for ``doc_degeneration``
- pytest 105

Two things had no reason to cost what they did. The dfe and demux decks ran their transients with a 0.5 ps cap on the time step, and the two planted faults on the front end named rows of two of the longest benches, each rerun at every corner.

Fix
---

- **Time step.** The dfe and demux decks now cap the step at 1 ps, which is within what ASAP7 needs. At tt (``signoff sim`` of each bench with both steps, nothing else running) the dfe bench fell from 274 to 150 CPU seconds and moved every delay of the tap-1 loop by under 0.03 ps (0.50444 to 0.50455 UI); the demux bench fell from 159 to 94 s and moved every delay by under 0.01 ps. At ss and ff the dfe bench took 143 and 159 s (0.7185 and 0.3815 UI) and the demux 87 and 109 s. The demux's latest dout launch at ss moved from 27.199 to 27.202 ps, past the 27.2 ps of the flow's input delay table, which is generated from these runs, so flow/demux_launch.txt was generated again by flow/make_launch_table.py from the 1 ps runs at tt, ss and ff (ss dout_max 27.3 ps).
- **Faults on short benches.** The offset loop's rows moved from the gainstage deck to a deck of its own, benches/offset_loop.sp, which includes the same circuit (benches/gainstage_circuit.inc) and runs one AC analysis and one operating point in about 3 CPU seconds; it gives the same loop gain (41.136), corner (2.0136 kHz) and offset removed (97.384%) at tt as the gainstage deck did. The tap-1 step row reads the summer's design deck, now the ``summer`` bench (summer-tap1-polarity-fault.rst). On a patched copy at tt the offset loop gain is 8.45 with ``doc_degeneration`` and the tap-1 step is -1.30 mV with ``tap1_polarity``, both missed (hand runs of ``signoff sim`` on the copy). ``make crossings`` runs the offset_loop bench beside the gainstage bench.

Not changed: the flow, whose hold repair and thread count are the subject of review finding F8, the lane's transient at its 4 ps step, and the slicer's sensitivity search. Replaying the stored decisions of the budget runs with fewer closer runs left the figures within 0.06 uV with two runs, but at ff one closer run found every input resolved, so the search keeps three.

The CI run on a clean clone of 651974d, with nothing else running, then took 1715 s of wall time and 9,279 CPU seconds (9,059 user, 220 system), against 2,307 s and 11,865 s before. In that run the dfe bench took 195, 176 and 199 s of wall time at tt, ss and ff, the demux 128, 114 and 124 s, the offset_loop and summer benches 2 to 5 s each, and the faults check 38 s in all. The flow took 3,041 CPU seconds and is now a third of the whole.

With the active integrator of the offset loop, the differential clk_buf, the trim-only data references and the signed tap 2, the CI run on a clean clone of 8fb52d5 took 1760 s and 9,314 CPU seconds. The dfe bench there took 288, 189 and 302 s of wall time at tt, ss and ff, more than on 651974d. The deck now drives the imperfect bench clock through the new clk_buf and holds the clock inputs level through the operating point, and which of these costs the time was not measured.

With the probit edge fit of the scan, the model's exact statistical eye, the segmented trim DAC of the data references and the dfe bench's second tap-1 loop run, the CI run on a clean clone of 0d53b65 took 1929 s and 10,676 CPU seconds (10,448 user, 228 system). The slicer bench took 388.5, 313.0 and 461.4 CPU seconds at tt, ss and ff, about twice its former time, because it now finds the decision point at the trimmed code and both neighbours to 20 µV and its sample deck holds 44 more devices. The dfe bench's early-ckinn run adds about 70 CPU seconds a corner. The flow took 1058 s of wall time and 3,206 CPU seconds, started 685 s after the first bench, and ended last, so the run is 129 s over the 30 minutes that CI aims at.

The CI run on a clean clone of a6bf902, which adds the lane's reading of each demux position and the offset calibration at the demux's positions, took 2110 s and 11,424 CPU seconds (11,183 user, 241 system), over both bounds. The slicer bench, with its code and cells unchanged, took 402.1, 353.5 and 545.7 CPU seconds at tt, ss and ff against 388.5, 313.0 and 461.4 in the run of 0d53b65, the lane 510.3, 476.9 and 541.7 against 455.1, 412.2 and 485.1, and the flow 1181 s and 3,500 CPU seconds against 1058 s and 3,206. The 124 s that the run of 0d53b65 left under the CPU bound is smaller than the spread between two runs of the same benches, so the bound needs a cut in the benches or the flow that is larger than that spread. The next CI run, on a clean clone of 5b2990b, whose benches differ from those of a6bf902 only in how one constant of the lane bench is written, took 1904 s and 10,364 CPU seconds (10,146 user, 218 system), with the slicer bench at 367.0, 306.6 and 465.4 CPU seconds, the lane at 472.6, 427.4 and 486.1 and the flow at 1039 s and 3,058 CPU seconds. The same benches thus took about 1,060 CPU seconds less than in the run before. The CI run on a clean clone of 4b837b3, whose benches and cells are those of 5b2990b, took 1964 s and 10,675 CPU seconds (10,446 user, 229 system), with the slicer bench at 380.1, 321.1 and 492.2 CPU seconds, the lane at 474.5, 439.5 and 505.0 and the flow at 1053 s and 3,064 CPU seconds. The whole run took 311 CPU seconds more than that of 5b2990b and stayed 125 s inside the bound.
