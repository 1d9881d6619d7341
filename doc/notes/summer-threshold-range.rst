Summer gain against the threshold range
=======================================

Cause
-----

The plan gave the summer unity gain after a gain stage of at least 7 dB. With the gain stage at 10.2 dB at tt and 10.8 dB at ff, the main cursor at the slicer input was 248 mV at both corners (block simulations of the lane bench), while the error threshold reaches 63 steps of about 3 mV, 192 mV at tt. The data level then pinned at code 63, so the logic's taps lost their reference (note "Logic data level beyond the threshold range").

A first repair lowered the load resistors R1 and R2 from 137 to 90 Ω, which brought the gain to 0.64 to 0.70. It raised the summer's output common mode by about 45 mV, to 576 mV at ss with both taps at full scale, above the 533 mV of the StrongARM's reference pair. The reference pair then passed only 0.77 of refp - refn to the input (0.73 at ff), so the threshold step at the slicer input fell to 2.553 mV at ss, 2.570 mV at tt and 2.563 mV at ff, below the specification's 2.7 mV (``threshold`` bench, hand runs at each corner). With the driver's common mode held at 530 mV the step returned to 3.03 mV at ss. The same runs put the main cursor at 170 mV at tt and ff against a threshold full scale of 162 mV, so the level still pinned.

Fix
---

R1 and R2 are back at 137 Ω, so the output common mode and the tap step (1.25 mV) are as before, and R3, which joins the split tails of the main pair, sets the gain as R1/(R3/2 + 1/gm). At 280 Ω (gain 0.70 at tt) the lane's block simulations still put the main cursor of CTLE code 5, which the model chose at tt, at 192 mV, and of code 7 at 202 mV, so the level pinned again at tt (``lane`` bench, hand runs at tt, ss and ff). R3 is now 390 Ω, a gain of about 0.57, which brings the largest main cursor of any code at tt to about 166 mV, 54 threshold steps. The larger degeneration also moves the input's 1 dB compression point from about 500 to over 860 mVppd.

The figures are from the summer design deck (``make sim DECK=benches/blocks/summer.sp CORNER=ss``, and tt and ff) with R3 at 390 Ω.

==========================================  =========  =========  =========
Figure                                      ss         tt         ff
==========================================  =========  =========  =========
gain                                        -5.07 dB   -4.79 dB   -4.71 dB
input at 1 dB compression, taps cleared     868 mVppd  907 mVppd  926 mVppd
gain at 450 mVppd in, against small signal  -0.07 dB   +0.01 dB   +0.03 dB
-3 dB bandwidth at the pins                 75.0 GHz   111 GHz    166 GHz
output common mode, taps full scale         491 mV     524 mV     559 mV
main tail margin, 450 mVppd in              -19.0 mV   -10.9 mV   -5.6 mV
main pair margin, taps full scale           -35.1 mV   +19.8 mV   +60.9 mV
==========================================  =========  =========  =========

At 450 mVppd in, the main tails leave saturation by up to 19 mV at the signal's peaks at ss, because the heavier degeneration makes the tail node follow the input more closely. The gain at 450 mVppd stays within 0.07 dB of its small-signal value, so the loss is small. The row with both taps at full scale adds them to the input's own swing at 450 mVppd out, which now needs about 800 mVppd in, far beyond what the lane puts through the summer. It stays on the pending list as ``summer_main_pair_taps``.
