Lane CPU time
=============

Cause
-----

The first pulse-response runs took 45 CPU seconds a CTLE code. The transient print step of 1 ps also capped the time step, the load was a whole DFE half with two ``slicer_ref`` cells of 104 devices each, and most of the time went into evaluating BSIM-CMG devices. Those runs now take about 3 s a code.

With a 4 ps step the whole lane bench then took 482 CPU seconds at tt on a lightly loaded machine, against 14 to 21 CPU minutes a corner in the CI run on 8 cores. The tt run split as follows.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU seconds at tt
   * - tap and threshold weights
     - 1.3
   * - pulse responses, eight CTLE codes
     - 24.7
   * - clock arrival (operating point and 1.6 ns)
     - 51.1
   * - lane operating point
     - 29
   * - lane transient, 341 UI
     - 374

A 100-bit lane run at tt (56 bits compared, CTLE code 3, tap 1 at 2) shows where the transient's time goes. With the 4 ps cap ngspice took 3821 time points, a mean step of 2.7 ps, with 3.4 Newton iterations each. Loading the devices took 86% of the transient and the matrix factor and solve 9%, so a faster solver could save little. Of the lane's 1146 devices, 416 are in the four ``slicer_ref`` cells, which hold still during the run, and 372 in the demuxes and the divider. The operating point fails gmin stepping and needs source stepping, about 30 s in each of the two runs that compute it.

.. list-table::
   :header-rows: 1

   * - Step cap
     - Time points
     - Transient CPU s
     - Even eye (mV)
     - Odd eye (mV)
   * - 2 ps
     - 6309
     - 204.9
     - 305.10
     - 322.63
   * - 4 ps
     - 3821
     - 139.1
     - 305.17
     - 322.43
   * - 6 ps
     - 3034
     - 116.2
     - 302.51
     - 320.85
   * - 8 ps
     - 2625
     - 97.9
     - 302.17
     - 319.97

The CPU time of a run also grows with the load on the machine. The same pulse runs took 24.7 s on a lightly loaded machine and 39.1 s with about seven other simulations running.

Fix
---

The lane decks start the operating point with source stepping (``.options noopiter gminsteps=0``), which finds the same point as before (ck0, ck180 and ckdiv equal to seven digits) in 2.0 CPU seconds at tt instead of 29 s, and in 2.4 s at ss and 1.7 s at ff. The transmitter sends 26 bits after the compared window instead of 40, which still leaves the demux words beyond the last compared bit, and the clock-arrival run stops at 1.2 ns.

A longer time step was tried and dropped. The same 100-bit run, repeated after the summer and slicer changes with about eight simulations sharing the machine, gave the figures below. An 8 ps cap with ``trtol=14`` saved 28% of the transient for about 1% of the eye, but the whole lane then stopped at ff with a time step too small at the clock input (0.75 ns into the run). A 16 ps cap, and an 8 ps cap with the idle time before the pattern cut from 2 ns to 1.2 ns, stopped the same way at tt. The lane stays at 4 ps.

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points
     - Transient CPU s
     - Even eye (mV)
     - Odd eye (mV)
   * - 4 ps
     - 3821
     - 172.8
     - 376.14
     - 418.57
   * - 8 ps
     - 2650
     - 135.9
     - 371.61
     - 413.97
   * - 8 ps, ``trtol=14``
     - 2579
     - 124.1
     - 371.91
     - 414.46

The whole bench with these changes, run by ``signoff sim`` one corner at a time while about eight simulations shared the machine, gave the figures below. They remain above the 8 CPU minutes planned for a corner. The rise over the 482 s measured before comes from the summer and slicer changes made meanwhile and from the load on the machine, which together took the 100-bit run's transient at 4 ps from 139.1 s to 172.8 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Eye (mV)
     - Energy (pJ/bit)
     - Transient CPU s a bit
     - Bench CPU s
   * - tt
     - 0 in 254
     - 361.44
     - 0.8393
     - 1.952
     - 659.2
   * - ss
     - 0 in 254
     - 233.18
     - 0.6607
     - 2.274
     - 746.0
   * - ff
     - 0 in 254
     - 398.81
     - 1.1036
     - 2.312
     - 760.4

The static flops that replaced the TSPC flops in ``clk_div`` and both demuxes take the lane from 1162 to 1434 devices, so that its operating point converges without shunts (note "Keepers on the TSPC flops"). A 100-bit run at tt took 31% more transient CPU time with them. The whole lane bench then took 859, 862 and 865 CPU seconds at tt, ss and ff (``signoff sim build/lead/kalvex.toml lane --corner CORNER``, three corners side by side with about six other simulations on the machine), against the 480 s aimed at.

Breakpoints of the bench sources
--------------------------------

Cause
~~~~~

The time points of the CI run's lane at tt (20299 in 26.2 ns, a mean step of 1.29 ps against the 4 ps cap) bunch at four phases of the 160 ps clock period, about 2780 points in each 5 ps bin against about 140 elsewhere. Those phases are the corners of the bench clock's two 20 ps trapezoids. Each corner of a PULSE source is a breakpoint, ngspice cuts the step there, and the two sources' corners that should coincide differ by rounding, so the step fell to about 1e-16 s and took some twenty steps to grow back. More than half of the lane's time points went there. The transmitter's PWL also set a point at the end of every bit, edge or not.

Fix
~~~

The bench clock is a 6.25 GHz sine of the same levels, each side through 50 ohm as before, which sets no breakpoints and is what a clock generator or a CML clock tree delivers. The transmitter's PWL has points only where an edge starts or ends. A 100-bit lane at tt (the CI run's own deck, cut to 10 ns, three runs side by side) gave the figures below; ck0 moved by 0.12 to 0.36 ps and the even samples by 0.59 mV at most, against the trapezoid.

.. list-table::
   :header-rows: 1

   * - Bench sources
     - Time points
     - Transient CPU s
   * - trapezoid clock, PWL point every bit
     - 7683
     - 310.8
   * - sine clock
     - 2965
     - 157.8
   * - sine clock, PWL points at edges only
     - 2815
     - 141.6

With the sine clock the 4 ps cap binds almost everywhere (22.5 points a UI against 20), so a longer cap is what would cut further. 6 ps saved 11% and 8 ps 17% of the transient, against 4 ps moving ck0 by up to 0.6 and 1.3 ps and the samples by up to 1.2 and 2.3 mV; 8 ps stopped again at ff with a time step too small at the channel (1.59 ns into the run). The cap stays at 4 ps.

The clock-arrival run now uses the lane's 4 ps step (2 ps put ck0 0.44 ps earlier, and took 40% more CPU time), and the slicer's offset and sensitivity run 1 ps instead of 0.25 ps (the same figures to four digits at tt, in 55% of the CPU time). Starting the data at 1.2 ns instead of 2 ns was tried and dropped: it saved about 14 s but lost 1.8 mV of eye at tt and 2.7 mV at ff, with no cause found.

The whole lane bench (``signoff sim signoff/kalvex.toml lane --corner CORNER --out build/lane_CORNER``) then split as below, with two lanes side by side on the machine for the first row and three for the others (data starting at 1.2 ns in those). The CPU time of a run grows with the load, so the same deck costs more in CI.

.. list-table::
   :header-rows: 1

   * - Run
     - Block simulations s
     - Training s
     - Clock arrival s
     - Lane transient s
     - Bench CPU s
   * - tt, clock run at 2 ps, slicer at 0.25 ps
     - 161.6
     - 30.0
     - 49.5
     - 389.7
     - 631.2
   * - tt
     - 147.0
     - 39.7
     - 30.8
     - 438.8
     - 656.8
   * - ss
     - 118.9
     - 42.7
     - 28.7
     - 399.3
     - 590.1
   * - ff
     - 143.5
     - 35.8
     - 37.2
     - 439.7
     - 656.8

The bench prints these four parts as ``cpu_blocks_seconds``, ``cpu_training_seconds``, ``cpu_clock_seconds`` and ``cpu_lane_seconds``. The lane stays above the 8 CPU minutes aimed at a corner: the transient alone is 6.5 to 7.3 minutes at the 4 ps cap with 1434 devices, of which the four ``slicer_ref`` cells (416) hold still.
