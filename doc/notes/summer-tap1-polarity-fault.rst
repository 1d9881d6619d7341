Tap 1 polarity fault no longer caught by the vertical margin
============================================================

Cause
-----

The planted fault ``tap1_polarity`` swaps the drains of the summer's tap-1 pair, so tap 1 adds its weight to the first post-cursor instead of removing it. It was caught by the vertical margin row, because with the CTLE at the tap the first post-cursor was 2.7, 9.3 and 2.7 mV at tt, ss and ff and tap 1 trained to 2, 8 and 2. With the CTLE at the pad, training settles where the first post-cursor is 1.0, 5.2 and 0.0 mV (model, hand runs of the lane bench), so a tap that cannot cancel it costs little. On a copy with the fault the budget bench trained tap 1 to 0 and gave a vertical margin of 46.6, 56.2 and 30.3 mV at tt, ss and ff against the 15 mV limit, and the fault went uncaught.

Fix
---

The design is unchanged. The budget bench already prints the tap-1 step that the weights deck measures with its sign (``tap1_lsb_mv``), and the own row ``tap1_step`` now holds it at 1.0 mV or more, of the sign that cancels a positive first post-cursor, so that the 63 steps reach past every first post-cursor that the chain has shown. The step is 1.27 mV at ss on the design and -1.27 mV on the copy with the fault (hand runs of the budget bench), and the fault now names that row.

Later change
------------

A fault reruns its row at every corner, and the budget bench took 230 to 290 CPU seconds a corner in the CI run of f980ded, so this fault alone cost about 770 CPU seconds of the CI's 11,865. The summer's design deck (benches/blocks/summer.sp) now runs as the ``summer`` bench, in about 4 CPU seconds a corner, and the row reads its step at code 32, the code at which the model's weights deck reads it: 1.3037 mV at tt against the budget's 1.3026 mV (``signoff sim`` of both benches at tt). On a copy with the fault the summer bench gives -1.3037 mV at tt and the row is missed (hand run of the patched copy). The deck needed ``.param wirescale=1``, which the summer's routes use, before it could run at all.
