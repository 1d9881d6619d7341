clk_buf noise operating point
=============================

Cause
-----

Jitter is taken from each stage's output noise where the output crosses vdd/2, divided by the slew there. One operating point of ``clk_buf`` cannot supply those crossings. The self-biased receivers rest at their own trip point (0.337 V at tt), and the one-fin imbalance of the second inverters then rails the rest of each chain (see clk_buf operating point). In a hand run at tt, ``cp`` rested at 0.593 V, ``dp`` at 0 and ``ck0`` at 0.700 V, and the output noise at ``ck0`` was 0.25 mV rms, the noise of a driver that is hard on, not of one in transition.

Fix
---

Each stage is held at vdd/2 in its own operating point by a DC servo: an integrator on the stage output, with 1 GΩ and 1 F, drives a current into the stage input. Its loop gain is far below one from a fraction of a hertz up, so it sets the operating point and leaves the noise analysis over 1 MHz to 1 THz alone. Both chains are held at the same stage together, because ``cp`` and ``cn`` cross together and share the keepers. The servo's gain stalls Newton's first iterations, so these decks run with ``noopiter`` and start from gmin stepping.

Only the stage's own devices count in its noise (the receiver's feedback resistor, and the keeper that drives the second stage's output). Noise from earlier stages reaches the output too, but it is already counted as their jitter, and held at a crossing it would be amplified by a stage gain that the edge passes through in a few picoseconds. The slew is the mean over the edges after 3 ns of the transient, in the direction that makes the rising edge of ``ck0`` or ``ck180``.

In a hand run at tt the stages of ``ck180`` gave 0.100, 0.036, 0.025 and 0.021 ps, 0.111 ps in quadrature, and ``ck0`` 0.103 ps, as in the budget bench (signoff sim at tt). The receiver stage, with about 3.8 mV rms on a slew of 38 V/ns, makes most of it.
