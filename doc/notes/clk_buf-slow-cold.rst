Differential clock buffer at slow and cold
==========================================

Cause
-----

The benches were run at slow and cold (ss models, 0.665 V, 0 °C, passives at 1.2) on 141f5fe, with the differential ``clk_buf``, through the configuration that ``make crossings`` writes (``signoff sim build/records_crossings/kalvex.toml BENCH --corner slow_cold -j 1``).

The ``clock`` bench ran, but its own row ``clock_phase_spacing`` misses: ck180 follows ck0 by 68.47 ps, 11.52 ps short of half the 160 ps period against a limit of 1 ps, and the duty cycles are 40.3% on ck0 and 55.0% on ck180. The buffer's delay is 92.2 ps and its current 0.766 mA.

The ``dfe`` deck's operating point fails in each of its three transients (source stepping fails, then the transient's own operating point with a time step too small, and every node comes out as NaN), so ``tap1_loop`` is not measured. A copy of the same deck with gmin stepping allowed (``.options noopiter`` without ``gminsteps=0``, run by hand with ngspice) fails the same way after dynamic gmin, true gmin and source stepping. The ``lane`` bench stops on its clock arrival deck, whose operating point fails with source stepping and again with gmin stepping, the second try that the bench makes.

On 1f08344, before the differential ``clk_buf``, ``make crossings`` met every ``dfe`` row at slow and cold (0.667 UI) and the lane gave a 134.4 mV eye with no error. Both decks have held the clock inputs level through the operating point since source stepping failed on the differential cell where its inputs differed. Which cell stops the operating point at slow and cold was not found, and the cell's phase spacing there was not traced to a device.

Fix
---

None yet. The ``clock``, ``dfe`` and ``lane`` runs above are kept, and the lane and dfe runs are the slow and cold case of the crossings test.
