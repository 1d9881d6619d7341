CTLE peak frequency over corners
================================

The zero and both poles of the CTLE are set by ideal resistors and capacitors, so their time constants move with rscale times cscale. At ss that product is 1.44 and the code 7 peak falls from 6.3 GHz to 4.2 GHz, and at ff it is 0.64 and the peak rises to 9.7 GHz. Peaking itself holds within about 1.5 dB of tt.

No fix is in place yet. Compensating the peak frequency needs a tuning knob that tracks the passive spread, for example one more code bit on the degeneration capacitors, or a lane-level choice of code per corner.
