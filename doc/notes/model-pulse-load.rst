Pulse responses with one summer on the gain stage
=================================================

Cause
-----

Once ``clk_buf`` settled within half a nanosecond and the lane bench sampled within 1 ps of the phase that it aims at (note "clk_buf settling and drive"), the model's eye at tt stood 20.02% above the lane's, against the specification's 20%, and 18.51% at ss and 16.37% at ff (``signoff sim`` of the ``lane`` bench at each corner). Sampling the lane's stored summer output (``eye.npz``) at offsets from its sampling instants showed that its eye peaks about 12 ps after the model's best phase at tt, with a peak within 2% of the model's. The lane's signal was late against the model's.

The block simulations took every pulse response with one summer and its two slicers on the gain stage's output, while the lane puts both DFE halves and 60 µm of route on it. The model's pulses were therefore early and tall.

Fix
---

``kalvex.blocks.summer_loads`` puts both summers, each with its two slicers, and the lane's routes on the gain stage's output in the pulse and offset-loop simulations. On the stored waveforms of the same three lane runs, with the new pulse responses, the model's best phase moved 2, 3 and 5.5 ps later at tt, ss and ff, and its eye at the phase that the lane would now sample fell from 267.8 to about 259.5 mV at tt. The estimate of the model's error on those waveforms is about 13% at tt, 6% at ss (CTLE code 6 held) and 2% at ff (hand runs of ``kalvex.blocks.simulate`` at each corner, read against ``eye.npz``). The lane's eye still peaks about 10 ps after the model's best phase at tt. The slicers of the block simulations are held in reset, while those of the lane clock and kick back into the summer, and the taps of the lane switch with the data. That difference is not modelled and stands on the pending list as ``model_phase_offset``.
