Offset loop settling after cal at fast with passives high
=========================================================

Cause
-----

At ff models, 0.735 V and 0 °C with passives at 1.2 (the ``fast_passives_high`` crossing) the lane bench stopped in its block simulations with "the offset loop did not settle within the run". The settling run of ``kalvex/blocks.py`` lasted eight small-signal time constants of the offset loop, 637 µs at its 1.98 kHz closed-loop corner, and the offset had fallen only from 16.2 to 7.4 mV by its end.

The slow settling is set by the loop filter's own pole, R7 with C1 and R8 with C2 (56 MΩ and 60 pF per side), which is 3.36 ms at nominal passives and 4.84 ms at 1.2. Setting ``cal`` puts 27.6 mV on the gain stage output, while the DC amplifier, with a gain of about 141, holds its linear range only up to about 2.4 mV in. Its third stage (``cp`` − ``cn``) stays at its limit of 335 mV for the first 0.9 ms, so the loop is open for that time and the filter charges towards the clipped 335 mV through its own RC. The filter has to move from −2.9 to 68.9 mV, about a fifth of the way, so the offset falls almost linearly in time. Only once the gain stage output is back inside the amplifier's range does the closed-loop corner hold, and the last millivolt settles with about the small-signal time constant.

A hand run of the same settling deck at ``fast_passives_high``, 2.58 ms long, on the cells of commit 4aa5918 gave these figures. The filter voltage predicted by a charge towards 335 mV through 4.84 ms from −2.9 mV matches the simulated one within 0.1 mV up to 0.8 ms.

.. list-table::
   :header-rows: 1

   * - Time after cal
     - Summer offset
     - Gain stage offset
     - Third stage output
     - Filter, simulated
     - Filter, open-loop RC
   * - 0
     - 16.19 mV
     - 27.58 mV
     - 335.3 mV
     - −2.9 mV
     - −2.9 mV
   * - 400 µs
     - 10.19 mV
     - 17.36 mV
     - 335.2 mV
     - 24.0 mV
     - 24.0 mV
   * - 800 µs
     - 4.72 mV
     - 8.05 mV
     - 333.3 mV
     - 48.7 mV
     - 48.7 mV
   * - 1.0 ms
     - 2.26 mV
     - 3.84 mV
     - 307.8 mV
     - 59.9 mV
     - 60.3 mV
   * - 1.2 ms
     - 0.72 mV
     - 1.23 mV
     - 154.7 mV
     - 66.9 mV
     - 71.4 mV
   * - 1.5 ms
     - 0.31 mV
     - 0.53 mV
     - 73.8 mV
     - 68.8 mV
     - 87.3 mV

The settled summer offset with ``cal`` set is 0.29 mV. Hand runs of the offset loop and settling decks with the CTLE mismatch draw scaled down show the time to 1/e growing with the jump, as a slewing filter does, and approaching the small-signal time constant (80.5 µs) only for a jump inside the amplifier's range:

.. list-table::
   :header-rows: 1

   * - Mismatch draw
     - Jump at the summer output
     - ``loop_tau``
   * - ×0.05
     - 0.81 mV
     - 94 µs
   * - ×0.2
     - 3.23 mV
     - 151 µs
   * - ×0.5
     - 8.09 mV
     - 337 µs
   * - ×1
     - 16.18 mV
     - 693 µs

The figures of the design review at ss (finding F2), a settling of 547 µs against a small-signal time constant of 170 µs, fit the same cause, but ss was not rerun for this note.

Fix
---

The settling run still starts at eight small-signal time constants, and it is run again at twice the length while the offset has not come within 1/e of its jump, at most three times (64 time constants, 5.1 ms at 1.98 kHz). A run that has not settled after the third extension fails with the same message, which then names the run's length and the count. Each extension is written to the bench's error output. At ``fast_passives_high`` one extension to 1,289 µs gave ``loop_tau`` = 693 µs, and the lane bench then ran to its end with 0 errors in 254 bits, an inner eye of 176.9 mV and the model's eye within 1.8% of it, every lane row met (``signoff sim`` of the lane bench at ``fast_passives_high`` on commit 4aa5918, 347 CPU seconds). The offset loop's circuit and the logic's calibration wait are unchanged.

The reset ``CAL_WAIT`` of 1.8 ms covers 2.6 of these time constants. In the hand run the circuit is within 0.03 mV of its settled offset from 1.5 ms on, while the receiver view's exponential with ``loop_tau`` = 693 µs still leaves 1.2 mV at 1.8 ms, so on a clipped jump the model is pessimistic at the end of the wait.
