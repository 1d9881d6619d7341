Offset step and loop settling when cal is set
=============================================

Cause
-----

The receiver view gives the offset after ``cal`` is set as a rise to ``cal_step`` with the loop's time constant. The circuit does something else. Setting ``cal`` moves the CTLE's current from its input pair to the dummy pair, and the difference of the two pairs' thresholds reaches the summer output at once, amplified by the undegenerated dummy pair and the gain stage. The offset loop then removes it, more slowly than its small-signal corner suggests, because the large offset compresses the loop's DC amplifier.

With the fixed mismatch draw of the ``budget`` bench (``delvtrand`` on N1, N2, N28 and N29 of the CTLE, 15 mV over the square root of 160 fins, seed 1), ``signoff sim build/model/kalvex.toml budget --corner CORNER`` gave these figures at the summer output:

.. list-table::
   :header-rows: 1

   * - Corner
     - Jump when cal is set
     - Settled step (``cal_step``)
     - Small-signal time constant
     - Time to 1/e of the jump (``loop_tau``)
     - Offset 0.5 ms after the switch
   * - tt
     - 14.2 mV
     - 0.36 mV
     - 79 µs (2.02 kHz)
     - 358 µs
     - 2.5 mV
   * - ss
     - 8.8 mV
     - 0.33 mV
     - 167 µs (0.95 kHz)
     - 541 µs
     - 3.8 mV
   * - ff
     - 16.3 mV
     - 0.40 mV
     - 49 µs (3.22 kHz)
     - 229 µs
     - not simulated

At ss the offset is still 3.5 mV (3.5 trim steps) from its settled value 0.5 ms after the switch, and 0.47 mV after 1 ms.

Fix
---

``kalvex/blocks.py`` measures the settling in a transient of the CTLE, gain stage and loaded summer. The run starts with ``cal`` set and the loop's filter capacitors held at their voltages with ``cal`` released, because switching ``cal`` inside a long transient stopped ngspice on a time step too small at the bias loop (``xbias.amp_tail``, tt). The bench writes ``loop_tau`` as the time for the offset's distance from its settled value to fall to 1/e of the jump. The jump is written to the parameters as ``cal_jump`` and printed by the ``budget`` bench. The receiver view adds it to the offset when ``cal`` is set and subtracts it when ``cal`` is released, and the offset then settles with ``loop_tau``. From a settled loop the offset at the summer output is therefore front_offset + cal_step + (cal_jump − cal_step)·exp(−t/loop_tau) after ``cal`` is set, and front_offset + (cal_step − cal_jump)·exp(−t/loop_tau) after it is released. A parameter file without ``cal_jump`` has no jump. The sequencer's wait after setting and after releasing ``cal`` must cover several of these time constants at ss (three leave about 0.4 mV).
