Summer main pair without degeneration
=====================================

The first cut gave each main input device its own tail source from ``nb`` and left the two sources unconnected. With a fixed current in each source, both devices worked as source followers and no signal current reached the loads. The differential gain measured 0.09 (-21 dB) at tt in benches/blocks/summer.sp.

The two sources are now joined by R3 (80 ohm). The input devices were widened from 128 to 192 fins, which gives a gm of about 10 mS at 0.66 mA, and R3 degenerates it to a gain of -0.23 dB at tt. The split sources were kept because each tail then stays at a VDS of 0.18 V or more over the full input swing at every corner.
