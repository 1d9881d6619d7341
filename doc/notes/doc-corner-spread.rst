Offset loop corner at the fast corner
=====================================

With the low-pass set for a 2.2 kHz closed-loop corner at tt, the ff corner measured 4.55 kHz. The corner is the loop gain times the low-pass pole, and at ff both rise together: the filter RC falls by 0.64 and the loop gain rises by about 30% at 0 C.

The low-pass was lengthened to 100 Mohm and 88 pF, so the corner is 1.7 kHz at tt, 3.6 kHz at ff and 0.45 kHz at ss.
