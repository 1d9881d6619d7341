Summer compression below 450 mVppd
==================================

Cause
-----

The main path reached its 1 dB compression point at an input of 296 mVppd at tt (318 mVppd at ss, 290 mVppd at ff), measured at the summer pins in benches/blocks/summer.sp, and was 2.7 dB below its small-signal gain at 450 mVppd. The lane puts about 340 mVppd through the summer.

The total tail current times one load resistor was held at 337 mV, and both DACs returned their cleared current into the loads through N5 and N6, so each tap spent 76 mV of it at every code. The main pair was left with about 185 mV, which is the largest differential output it can give.

Fix
---

N5 and N6 now return the cleared DAC current to vdd, so the loads carry only the current that a code selects. Tap 2 was sized to 1.5 times its expected cursor (h2 about 27 mV at ss) by halving every DAC device, which gives about 0.62 mV a step, and its pair went from 64 to 32 fins so that the tap source stays near 0.3 V. The main tails were widened from 136 to 216 fins (0.66 to 0.98 mA each, 268 mV of main-pair I·R). Tap 1 keeps its 1.2 mV step. The lane takes the tap weights that it measures, so the new tap 2 step needs no other change.

With the 192-fin main pair and R3 at 120 Ω, the main tails came out 2.5 mV below their saturation voltage at 450 mVppd in the crossed corner with passives at 0.8 (tt models), because the larger current raises the pair's VGS. The pair was widened to 224 fins, which lowers VGS, and R3 raised to 130 Ω to hold unity gain. The gain stage sees 17% more input capacitance.

The figures below are from the summer deck at each corner (``make sim DECK=benches/blocks/summer.sp CORNER=ss``) and from the same deck with crossed-corner headers.

==========================================  =========  =========  =========  ==========  ============  ==========  ==========
Figure                                      ss         tt         ff         ss, 0 °C    ff, 0.665 V,  tt, R, C    tt, R, C
                                                                                         95 °C         at 1.2      at 0.8
==========================================  =========  =========  =========  ==========  ============  ==========  ==========
input at 1 dB compression, taps cleared     504 mVppd  500 mVppd  500 mVppd  485 mVppd   504 mVppd     485 mVppd   518 mVppd
gain                                        -0.34 dB   +0.30 dB   +0.49 dB   +0.45 dB    -0.38 dB      +0.69 dB    -0.24 dB
-3 dB bandwidth at the pins                 47.8 GHz   62.1 GHz   83.8 GHz   48.3 GHz    82.9 GHz      47.6 GHz    85.2 GHz
tap 1 full scale                            76.5 mV    79.5 mV    81.1 mV    77.2 mV     76.9 mV       80.9 mV     77.1 mV
tap 2 full scale                            38.4 mV    39.9 mV    40.6 mV    38.7 mV     38.7 mV       40.6 mV     38.7 mV
main tail margin, 450 mVppd in              13.4 mV    23.6 mV    29.7 mV    11.6 mV     27.8 mV       38.6 mV     3.7 mV
lowest output, taps full scale              361 mV     393 mV     426 mV     361 mV      358 mV        389 mV      398 mV
main tail margin, taps full scale           21.3 mV    35.5 mV    43.0 mV    23.0 mV     35.7 mV       52.2 mV     13.2 mV
tap tail margin, taps full scale            31.1 mV    88.4 mV    129 mV     56.1 mV     37.6 mV       116 mV      51.1 mV
main pair margin, taps full scale           -22.4 mV   32.8 mV    74.8 mV    15.6 mV     -44.4 mV      25.8 mV     42.3 mV
==========================================  =========  =========  =========  ==========  ============  ==========  ==========

A margin is a device's VDS less its saturation voltage. The rows marked taps full scale have both taps at full scale on the output that the input pulls down, at 450 mVppd at the output, and the lowest output is taken there. In that case the main pair enters triode at ss and in the fast, hot, low-supply corner. It needs both taps at full scale adding to the input's own swing.

Note that the output common mode now follows the tap codes, by up to 41 mV (565 mV with both taps cleared to 524 mV at full scale at tt, 530 to 491 mV at ss, 600 to 559 mV at ff). The StrongARM deck covers common modes from 0.45 to 0.60 V for this reason.
