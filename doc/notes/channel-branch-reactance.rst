Channel branch reactance
========================

The fitted part of the channel carries the whole 14.25 dB of loss in 98 ps of delay, about a twentieth of the
delay of a real trace with that loss. The skin branches (series R and L in parallel) and the dielectric branches
(shunt R and C in series) therefore add inductance and capacitance below their corners that are large against
the section's own L and C. Each section has 0.18 nH and 64 fF of its own, and the branches add 0.77 nH and
181 fF at low frequency.

Cause
-----

The branch reactance moves the line impedance away from 50 ohm below a few GHz. The channel's own differential
return loss is at worst -17.3 dB, near 600 MHz. A first fit with skin corners from 30 MHz added 2.1 nH per
section and also dropped a branch, so its resistance followed the skin law poorly.

Fix
---

The corners were set in half-decade steps from 300 MHz (skin) and 100 MHz (dielectric), and the fit band runs
from 100 MHz to 25 GHz. The loss curve is smooth and monotonic, and the remaining mismatch is kept as a property
of the model, because shortening the fitted delay further would raise it and lengthening it would cost sections.
