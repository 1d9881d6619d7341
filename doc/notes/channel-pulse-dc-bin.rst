Channel pulse response offset
=============================

The first comparison of the model's pulse response with the ngspice transient of channel.sp showed a constant
error of 2.4% of the peak over the whole window, although both traces had the same shape and timing.

Cause
-----

The inverse FFT set the DC bin of Sdd21 to zero because the coupling capacitors block DC. The 100 nF capacitors
have a 10 us time constant with the terminations, far longer than the 8 ns window, so within the window they
pass the pulse unchanged. A zero DC bin instead removes the mean of the periodic response, which shifts the whole
window by the pulse area divided by the window length.

Fix
---

``kalvex.channel.pulse_response`` takes the DC bin from Sdd21 at one hundredth of the first bin frequency,
which lies well above the coupling corner. The agreement is now 0.04% of the peak, and the test holds it to 1%.
