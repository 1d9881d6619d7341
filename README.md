# Kalvex

Kalvex is the host-side NRZ receiver lane of an optical module's retimer. It receives 12.5 Gb/s data through a host board trace and the module edge connector, equalizes it with a source-degenerated CTLE, an inductorless two-cell gain stage and a two-tap DFE, and samples it at half rate with StrongARM slicers. The design is pre-layout, at transistor level on the ASAP7 predictive kit (low-threshold FinFETs, 0.70 V ±5%, 0 to 95 °C).

The gain stage sets the design apart. Each of its two cells is an active-feedback amplifier whose bandwidth is widened by negative Miller capacitance from cross-coupled MOS varactor pairs, after section 2.1 of "Design of 15 Gb/s inductorless limiting amplifier with RSSI and LOS indication in 65nm CMOS" (High Technology Letters, 2014). A DC-offset-cancellation loop integrates the stage output in an active integrator and subtracts the offset at the stage input, after section 2.3 of the same paper. The paper's RC low-pass is replaced by a two-stage amplifier with Miller capacitors. The input and feedback pairs of each cell are degenerated on split tails, so the stage neither expands nor compresses at the lane's swing. The CTLE takes its input at the pad through a divider whose bypass capacitors pass the whole pad swing above about 1 GHz. The chain is linear up to the summer, so the lane's cursors agree with the model's small-signal pulse responses (doc/notes/gain_cell-expansion.rst, doc/notes/ctle-pad-input.rst).

```
bench TX      channel           rx_term    ctle      gain stage                      dfe_half x2           demux x2
PRBS7 -----> RLGC, 100 nF ---> 50 ohm --> 3-bit --> gain_cell -> gain_cell ------> summer, data and --> 2:8 data  --> dout[7:0]
450 mVppd    14.25 dB at        150 fF     code         ^                   |       error strongarm,     2:8 error --> eout[7:0]
50 ohm       6.25 GHz           per pad                 +----- doc <--------+       slicer_trim,
                                                                                    slicer_ref
bench clock 6.25 GHz ---> clk_buf ---> ck0, ck180 ---> slicers, demux, clk_div ---> ck2, ck4, ckdiv
                                                                 kalvex_logic (rtl/) <--- dout, eout, ckdiv
```

## Training

The lane trains itself as the product will. Logic on the same die (`kalvex_logic`, synthesizable SystemVerilog) calibrates each slicer's offset with the CTLE's current steered into a dummy pair. It then adapts both DFE taps and the data level by sign-sign LMS, checks PRBS7 and PRBS31, and scans the vertical margin with the error slicer. A numpy model built from block simulations at each corner gives the statistical eye, the margins and the slicer decisions that the logic is trained on.

Each corner's `lane` run simulates the blocks, builds the model and trains the codes with the logic in Verilator on the model's slicer decisions. Offset calibration runs first with `cal` set. Sign-sign LMS then adapts both taps and the data level at the CTLE code of the model's widest eye. The transistor lane runs with those codes, with ck0 on the model's best phase and the error threshold at half the trained data level.

Each bit of the CTLE code shunts the CTLE's input divider as it lowers the zero, so a higher code trades low-frequency gain for boost and training stops inside the code range (own row `ctle_trained_below_top`). The second post-cursor is negative at every corner, so tap 2 takes either sign. A static bit, `tap2_neg`, swaps the decision that drives tap 2 through transmission gates in `dfe_half` (doc/notes/dfe-tap2-sign.rst). Training and the logic bench divide the model's `loop_tau` by 100 for CPU time, and the reset `CAL_WAIT` with it, so every bring-up on the model waits the reset value against the corner's own settling.

## Results

The figures below are from the CI run of 5b2990b, the whole `signoff run` that `bash .ci/run` made on a clean clone of that commit with an empty HOME, on 8 cores with nothing else running. The run ended in SIGNOFF OPEN, with 74 of the 76 specification items met. Every locked row that gates is met at its corners. The two items missed are the own rows `main_cursor_over_noise` and `energy_close`, which stand on the pending list. The faults check caught all four planted faults. The stretch rows are printed and gate nothing. doc/datasheet.md collects every figure of the same run (`make datasheet` in that clone), with each cell's supply current and energy at tt and the pending list as that commit held it. signoff/pending holds the list restated from the run. The CI run of 4b837b3, whose only changes are to the logic document and the README, ended the same way, and the datasheet that `make datasheet` wrote in its clone differs from doc/datasheet.md only in the commit and the pending list's `ci_time` row (compared with `diff`). Its times are given under Sign-off.

| Row | Limit | From | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| PRBS7 errors at 12.5 Gb/s, typical corner (transistors) | ≤ 0 errors | schematic | 0 errors |  |  | met |
| PRBS7 errors at 12.5 Gb/s at every corner (transistors) | ≤ 0 errors | schematic | 0 errors | 0 errors | 0 errors | met |
| Bits compared after settling, two PRBS7 periods (transistors) | ≥ 254 bits | schematic | 254 bits | 254 bits | 254 bits | met |
| Inner eye height at the data slicer input at the sampling instant (transistors) | ≥ 60 mV | schematic | 117.1 mV | 118.1 mV | 84.66 mV | met |
| Energy per bit with clock buffers (transistors) | ≤ 1.5 pJ/bit | schematic | 0.7057 pJ/bit |  |  | met |
| Model eye height against the transistor lane's | ≤ 20 % | model against schematic | 2.19 % | 0.89 % | 0.19 % | met |
| PRBS7 errors at 16 Gb/s, typical corner (transistors, stretch) | ≤ 0 errors | schematic | 0 errors |  |  | met (stretch) |
| Gain stage low-frequency gain, loaded by the summers | ≥ 7 dB | schematic | 10.53 dB | 8.802 dB | 11.19 dB | met |
| Gain stage -3 dB bandwidth, loaded by the summers | ≥ 8 GHz | schematic | 20.83 GHz | 15.77 GHz | 26.77 GHz | met |
| Gain stage output 1 dB compression | ≥ 500 mVppd | schematic | 625.2 mVppd | 578.3 mVppd | 649.7 mVppd | met |
| Bandwidth gained by the negative Miller varactors (stretch) | ≥ 25 % | schematic | 28.06 % | 21.62 % | 32.38 % | missed (stretch) |
| Worst differential return loss to 6.25 GHz, with pad and ESD capacitance | ≤ -10 dB | schematic | -16.03 dB | -13.49 dB | -15.13 dB | met |
| Channel differential insertion loss at 6.25 GHz, pads excluded | ≥ 14 and ≤ 14.5 dB | schematic | 14.25 dB |  |  | met |
| Worst residual offset at the slicer input after trim, over the mismatch run | ≤ 5 mV | schematic | 1.025 mV | 0.8833 mV | 0.9787 mV | met |
| Seeded mismatch samples in the slicer run | ≥ 20 samples | schematic | 20 samples | 20 samples | 20 samples | met |
| Worst slicer offset before trim, over the mismatch run | printed | schematic | 31.53 mV | 31.19 mV | 31.94 mV | measured (stretch) |
| Standard deviation of slicer offset before trim | printed | schematic | 14.26 mV | 14.05 mV | 14.64 mV | measured (stretch) |
| Error-slicer threshold step, referred to the slicer input | ≥ 2.7 and ≤ 3.3 mV | schematic | 3.068 mV | 3.062 mV | 3.094 mV | met |
| Worst differential nonlinearity of the threshold DAC | ≤ 0.5 LSB | schematic | 0.0265 LSB | 0.0068 LSB | 0.0527 LSB | met |
| First-tap loop from sampling edge to 90% settling at the other summer, 15 mV overdrive | ≤ 1 UI | schematic | 0.5068 UI | 0.7153 UI | 0.3831 UI | met |
| Eye height at 1e-12 less 10 mV offset (model) | ≥ 15 mV | model | 77.98 mV | 80.59 mV | 47.91 mV | met |
| Eye width at 1e-12 (model) | ≥ 0.2 UI | model | 0.648 UI | 0.613 UI | 0.634 UI | met |
| Eye height at 1e-12 lost to PRBS31 wander from the offset loop, beyond that of the channel's AC coupling (model) | ≤ 1 mV | model | 0.046 mV | 0.028 mV | 0.07 mV | met |
| Scanned eye height, 1e5 bits a step, against the model's eye at 1e-5 | ≤ 2 steps | model | 0.09 steps | 0.16 steps | 1.11 steps | met |
| Self-checking logic bench failures, loops closed around the model | ≤ 0 failures | logic | 0 failures |  |  | met |
| Logic bench cases run, one with calibration out of range | ≥ 8 cases | logic | 25 cases |  |  | met |
| Outputs unknown after reset | ≤ 0 outputs | logic | 0 outputs |  |  | met |
| Routing violations in the stock OpenROAD flow | ≤ 0 violations | layout of the logic | 0 violations |  |  | met |
| Worst setup slack at the slow corner, 5% derate | ≥ 0 ps | layout of the logic | 14.47 ps |  |  | met |
| Worst hold slack at the slow corner, 5% derate | ≥ 0 ps | layout of the logic | 37.33 ps |  |  | met |
| Worst setup slack at the fast corner, 5% derate | ≥ 0 ps | layout of the logic | 345.3 ps |  |  | met |
| Worst hold slack at the fast corner, 5% derate | ≥ 0 ps | layout of the logic | 14.6 ps |  |  | met |
| On-chip variation derate applied in the flow's timing | ≥ 5 % | layout of the logic | 5 % |  |  | met |
| Period of ckdiv in the flow's constraints, 1.5625 GHz (own row) | ≤ 640 ps | constraints of the logic | 640 ps |  |  | met |
| Period of the word clock in the flow's constraints, 781.25 MHz (own row) | ≤ 1280 ps | constraints of the logic | 1280 ps |  |  | met |
| Error-slicer ones paired with a data zero after the demux (own row) | ≤ 0 bits | schematic | 0 bits | 0 bits | 0 bits | met |
| Error-slicer ones in the compared window, so the alignment check can fail (own row) | ≥ 20 bits | schematic | 128 bits | 128 bits | 128 bits | met |
| dout and eout positions whose slicer differs from the model's slicer view's order (own row) | ≤ 0 positions | schematic | 0 positions | 0 positions | 0 positions | met |
| Cells' energies per bit against the lane's, from the ammeter in each cell's supply (own row) | ≤ 1 % | schematic | 0 % | 0 % | 0 % | met |
| Energy per bit with clock buffers, held below the locked row (own row) | ≤ 0.7 pJ/bit | schematic | 0.7057 pJ/bit |  |  | missed, pending |
| Model's trained main cursor over the rms noise at the even summer's output, 1 MHz to 1 THz (own row) | ≥ 50 ratio | model and schematic | 31.32 ratio | 34.4 ratio | 23.53 ratio | missed, pending |
| Largest gap between the lane's least-squares h(-1), h0 and h1 at the summer output and the model's (own row) | ≤ 3 mV | model against schematic | 1.4 mV | 1.56 mV | 0.32 mV | met |
| Second post-cursor left at the summer output after tap 2, from the lane's least-squares fit (own row) | ≤ 2 mV | schematic | 0.64 mV | 0.61 mV | 0.3 mV | met |
| Sampling phase of the lane's highest eye against the model's phase, from a 1 ps scan (own row) | ≥ -3 and ≤ 3 ps | model against schematic | 0 ps | 1 ps | 1 ps | met |
| Model eye height against the transistor lane's, held closer than the locked row (own row) | ≤ 5 % | model against schematic | 2.19 % | 0.89 % | 0.19 % | met |
| CTLE code trained by the logic on the model, below the top code of 7 (own row) | ≤ 6 code | model | 4 code | 5 code | 4 code | met |
| Worst CTLE tail VDS less its saturation voltage, at rest and on the longest PRBS7 runs through the channel (own row) | ≥ 0 mV | schematic | 94.98 mV | 45.7 mV | 134.9 mV | met |
| Code 7 peaking of the CTLE below that of the same cell with ideal tails (own row) | ≤ 3 dB | schematic | 1.989 dB | 2.463 dB | 1.818 dB | met |
| Worst tail VDS less its saturation voltage in the gain stage, up to the compression point (own row) | ≥ 0 mV | schematic | 49.81 mV | 3.374 mV | 85.01 mV | met |
| Output of the gain stage on PRBS7 through the channel at 450 mVppd, below its 1 dB compression point, worst CTLE code (own row) | ≥ 3 dB | schematic | 4.603 dB | 3.54 dB | 7.275 dB | met |
| Output range of the gain stage within 1 dB of its small-signal incremental gain, above its PRBS7 output through the channel, worst CTLE code (own row) | ≥ 1 dB | schematic | 3.043 dB | 1.176 dB | 1.88 dB | met |
| Offset loop gain, so the loop removes at least 95% of the stage's offset (own row) | ≥ 20 | schematic | 55.28 | 33.74 | 55.62 | met |
| Offset loop closed-loop corner, from the CTLE input to the stage output (own row) | ≤ 4 kHz | schematic | 1.783 kHz | 0.9561 kHz | 3.066 kHz | met |
| Share of a 10 mV offset on a first-stage input device that the offset loop removes at the stage output (own row) | ≥ 95 % | schematic | 98.02 % | 96.56 % | 98.06 % | met |
| Reset CAL_WAIT of the logic, in words of 16 UI at 12.5 Gb/s, over the offset loop's time to 1/e after cal is set (own row) | ≥ 5 | schematic | 19.33 | 10.48 | 33.06 | met |
| Eye height at 1e-12 less 10 mV offset, with the corner's simulated front-end and slicer noise and clock jitter where they exceed 1.5 mV and 1 ps rms (model) (own row) | ≥ 15 mV | model | 69.5 mV | 71.12 mV | 36.95 mV | met |
| Eye width at 1e-12, with the corner's simulated front-end and slicer noise and clock jitter where they exceed 1.5 mV and 1 ps rms (model) (own row) | ≥ 0.2 UI | model | 0.618 UI | 0.577 UI | 0.572 UI | met |
| Tap 1 step at the summer output at code 32, of the sign that cancels a positive first post-cursor (own row) | ≥ 1 mV | schematic | 1.304 mV | 1.272 mV | 1.326 mV | met |
| Cases of tests/logic/lane_cases.py that left no result (own row) | ≤ 0 cases | logic | 0 cases |  |  | met |
| Outputs off their reset value while rstb is low or before the word logic leaves reset (own row) | ≤ 0 outputs | logic | 0 outputs |  |  | met |
| ckword not started by the third rising ckdiv edge after rstb rises, or not at half the ckdiv rate (own row) | ≤ 0 errors | logic | 0 errors |  |  | met |
| div_rst_n not released on the second ckdiv edge, or the word resets not released together two enabled edges later (own row) | ≤ 0 errors | logic | 0 errors |  |  | met |
| Mismatch samples whose offset lies beyond the trim range (own row) | ≤ 0 samples | schematic | 0 samples | 0 samples | 0 samples | met |
| Largest trim step from a trimmed code to either neighbour over the mismatch run, over the nominal step (own row) | ≤ 1.5 ratio | schematic | 1.284 ratio | 1.232 ratio | 1.32 ratio | met |
| Time from 90% settling of tap 1 at the other summer to the ck180 rise that follows the sampling ck0 rise, worse of ckinn 3 ps late and 3 ps early at two thirds of the swing (own row) | ≥ 0 ps | schematic | 38.61 ps | 20.94 ps | 49.25 ps | met |
| Worst gap between the ck180 rise after the ck0 rise and half of the 160 ps period, ckinn 3 ps late at two thirds of the swing (own row) | ≤ 1 ps | schematic | 0.261 ps | 0.029 ps | 0.037 ps | met |
| PRBS7 errors at 12.5 Gb/s with every wire load doubled (transistors) (own row) | ≤ 0 errors | schematic |  | 0 errors |  | met |
| Bits compared after settling with every wire load doubled (transistors) (own row) | ≥ 254 bits | schematic |  | 254 bits |  | met |
| Inner eye height at the data slicer input with every wire load doubled (transistors) (own row) | ≥ 60 mV | schematic |  | 110.2 mV |  | met |
| Model eye height against the transistor lane's with every wire load doubled (own row) | ≤ 20 % | model against schematic |  | 2.17 % |  | met |
| Eye height at 1e-12 less 10 mV offset with every wire load doubled (model) (own row) | ≥ 15 mV | model |  | 74.74 mV |  | met |
| Eye width at 1e-12 with every wire load doubled (model) (own row) | ≥ 0.2 UI | model |  | 0.611 UI |  | met |
| Eye height at 1e-12 less 10 mV offset with every wire load doubled, with the corner's simulated noise and jitter where they exceed 1.5 mV and 1 ps rms (model) (own row) | ≥ 15 mV | model |  | 65.79 mV |  | met |
| Eye width at 1e-12 with every wire load doubled, with the corner's simulated noise and jitter where they exceed 1.5 mV and 1 ps rms (model) (own row) | ≥ 0.2 UI | model |  | 0.574 UI |  | met |
| Eye height at 1e-12 lost to PRBS31 wander from the offset loop with every wire load doubled (model) (own row) | ≤ 1 mV | model |  | 0.031 mV |  | met |
| Error-slicer ones paired with a data zero after the demux, every wire load doubled (own row) | ≤ 0 bits | schematic |  | 0 bits |  | met |
| Error-slicer ones in the compared window with every wire load doubled, so the alignment check can fail (own row) | ≥ 20 bits | schematic |  | 128 bits |  | met |
| dout and eout positions whose slicer differs from the model's slicer view's order, every wire load doubled (own row) | ≤ 0 positions | schematic |  | 0 positions |  | met |
| Bits compared after settling at 16 Gb/s, two PRBS7 periods (transistors) (own row) | ≥ 254 bits | schematic | 254 bits |  |  | met (stretch) |
| Error-slicer ones paired with a data zero after the demux at 16 Gb/s (own row) | ≤ 0 bits | schematic | 0 bits |  |  | met (stretch) |
| Model eye height against the transistor lane's at 16 Gb/s (own row) | ≤ 5 % | model against schematic | 2.01 % |  |  | met |
| dout and eout positions whose slicer differs from the model's slicer view's order at 16 Gb/s (own row) | ≤ 0 positions | schematic | 0 positions |  |  | met (stretch) |
| Demux launch after the fall of ckdiv outside the window of the flow's input delay table (own row) | ≤ 0 ps | schematic | 0 ps | 0 ps | 0 ps | met |

The logic bench keeps one listed miss, `large_main_cursor`, whose main cursor lies beyond the error threshold's full scale by construction. It is printed on every run and counted apart from the failures.

The lane takes 0.7057 pJ/bit at tt, above the 0.70 pJ/bit of the own row `energy_close`. Each cell's supply current and energy are in doc/datasheet.md (Supply current by block).

The scanned eye height is the sum of the edges of both signs. Each edge is the code where a straight line through the inverse normal of the miss rates at the first missed code and the next reaches the inverse normal of 1e-5 (doc/notes/scan-edge-fit.rst). The last clean code alone reads 1.3 to 1.6 steps low (doc/notes/logic-scan-edge-reading.rst). Counts that are equal, falling, zero at the second code or saturated stop the scan bench with an error.

The dfe bench runs the tap-1 loop twice with the lane's loads, with the bench clock's ckinn 3 ps late and then 3 ps early at two thirds of the swing. The own row `tap1_loop_slack` holds the time from the tap's 90% settling at the other summer to the ck180 rise that follows, in the worse of the two cases. doc/timing.rst gives the loop's budget against the measured delays.

The varactors miss their 25% stretch goal at ss only (doc/notes/gain_cell-varactor-widening.rst).

### Trained codes and cursors

The CI run of 5b2990b trained the codes below and printed the cursors. The lane's cursors are a least-squares fit of the summer output at the data slicers' sampling instants to the sent bits, with the taps' weights added back. They therefore compare with the model's, which have no taps. The lane's eye peak is the shift of the sampling instants, up to half a UI, that gives the widest inner eye, taken against the model's phase. The data slicer's offset is that of the block simulations, which try every input after a lead of the other sign (kalvex/slicer.py).

| Corner | CTLE | Tap 1 | Tap 2 | Data level | Trims | h(-1), h0, h1, h2 (model) | h(-1), h0, h1, h2 (lane fit) | Model eye | Lane eye | Model error | Lane's eye peak | Data slicer offset |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0 | -9 | 21 | 0, 0, 0, 0 | 1.0, 65.6, -1.1, -6.4 mV | 0.7, 65.8, 0.2, -6.5 mV | 114.5 mV | 117.1 mV | 2.19% | 0 ps | -0.077 mV |
| ss | 5 | 0 | -18 | 22 | 0, 0, 0, 0 | 2.7, 67.4, -0.7, -11.7 mV | 2.1, 67.6, 0.8, -10.8 mV | 117.0 mV | 118.1 mV | 0.89% | +1 ps | -0.150 mV |
| ff | 4 | 0 | 0 | 16 | 0, 0, 0, 0 | 0.8, 51.8, -0.5, -0.1 mV | 0.6, 51.5, -0.3, -0.3 mV | 84.8 mV | 84.7 mV | 0.19% | +1 ps | -0.134 mV |

Tap 2 trains to -9 and -18 at tt and ss, against an h2 of -6.4 and -11.7 mV. The model's widest eye is at CTLE code 5 at ss. At ff h2 is -0.1 mV, less than half a step, so tap 2 trains to 0. No trim moves at any corner. The h2 left after tap 2 and the gap between the lane's cursors and the model's are the own rows `h2_cancelled` and `cursor_agreement` of the results table.

### Noise

The lane bench runs an ngspice noise analysis of the channel, the termination, the CTLE at the trained code, the gain stage and both summers with their slicers. It uses the sparse solver, because KLU breaks the noise analysis. The density at the even summer's output is integrated from 1 MHz to 1 THz (kalvex/noise.py). The bench prints the rms noise, each block's share of its power and the model's trained main cursor over the noise, which the own row `main_cursor_over_noise` holds at 50 or more. The analysis costs about one CPU second.

The budget bench runs its own noise and jitter analyses at each corner, since benches share no results, and holds the model's margins a second time with them. The front end's noise is the lane's analysis above, at the budget's trained CTLE code. The data slicer's input-referred noise comes from eight StrongARMs on one slicer_trim and rx_bias. Each is driven through 200 Ω by a seeded noise sequence shaped like the StrongARM's own input-referred density, taken from a noise analysis with the clock high and the integrating nodes held at vdd/2 (doc/notes/strongarm-noise-operating-point.rst). The run makes 128 decisions at each of six levels around the offset, and a probit fit gives the noise with its standard error (kalvex/slicer_noise.py). The clock jitter is each clk_buf stage's own output noise at its crossing over the slew there, with the stages in quadrature and the worse of ck0 and ck180 taken. The two differential stages are balanced and each inverter is held at vdd/2 for this analysis (kalvex/clock_jitter.py, doc/notes/clk_buf-noise-operating-point.rst). The front end and the slicer add in quadrature. The model takes each simulated noise and jitter figure or the specification's 1.5 mV and 1 ps rms, whichever is larger. The locked margin rows keep the specification's figures, and the own rows `vertical_margin_sim_noise` and `timing_margin_sim_jitter` hold the margins with the simulated ones to the same limits.

The table is from the CI run of 5b2990b.

| Figure | tt | ss | ff | ss, doubled wire loads |
| --- | --- | --- | --- | --- |
| Front-end noise at the summer output (mV rms) | 2.095 | 1.960 | 2.201 | 1.747 |
| Slicer input-referred noise (mV rms) | 1.143 ± 0.071 | 1.403 ± 0.085 | 1.230 ± 0.087 | 1.617 ± 0.105 |
| Noise in quadrature (mV rms) | 2.386 | 2.410 | 2.521 | 2.380 |
| Clock jitter, worse phase (ps rms) | 0.211 | 0.314 | 0.155 | 0.328 |
| Vertical margin, specification's noise and jitter (mV) | 77.98 | 80.59 | 47.91 | 74.74 |
| Vertical margin, simulated noise and jitter (mV) | 69.50 | 71.12 | 36.95 | 65.79 |
| Timing margin, specification's noise and jitter (UI) | 0.648 | 0.613 | 0.634 | 0.611 |
| Timing margin, simulated noise and jitter (UI) | 0.618 | 0.577 | 0.572 | 0.574 |
| CPU seconds of the three analyses | 55.4 | 58.7 | 57.6 | 49.6 |

The first gain cell makes 44 to 46% of the front end's noise power, the summers 19 to 24%, the second gain cell 15 to 19% and the CTLE 11 to 18% at the three corners (CI run of 5b2990b). The gain stage's linear range caps the main cursor that the CTLE may hand it, so the ratio stays near 30. The recorded attempts to raise it are in doc/notes/ctle-pad-input.rst, doc/notes/noise-main-cursor.rst and doc/notes/gain_cell-noise.rst. The simulated jitter is a third of the specification's 1 ps or less, so the timing margin moves only with the noise.

### Wire loads

No analog block is drawn on ASAP7, so every wire load is doubled instead. The `wireload` bench runs the lane and the budget at ss with `wirescale` 2 in CI, and its own rows hold them to the limits of the locked rows. `make wireload` runs the lane, budget, dfe and gainstage benches at ss at both scales and writes doc/wireload.md. Its last run was made by hand on commit 4acd97c, and it gave the figures below. Its signoff sim at `wirescale` 1 ends in a miss of the pending own row `main_cursor_over_noise`, so the target reports that step as failed while the table keeps every figure.

| Figure at ss | `wirescale` 1 | `wirescale` 2 |
|---|---|---|
| Lane errors in 254 bits | 0 | 0 |
| Lane eye (mV) | 118.06 | 110.54 |
| Vertical margin (mV) | 80.59 | 74.03 |
| Timing margin (UI) | 0.613 | 0.611 |
| First-tap loop (UI) | 0.715 | 0.883 |
| Tap 1 settled before the other half's edge, worse clock (ps) | 20.9 | 6.0 |
| Gain-stage bandwidth (GHz) | 15.77 | 13.72 |

The repairs that doubled loads called for, in the clock buffer's settling and the StrongARM's output drivers, are in the design review table.

### 16 Gb/s

The `lane16` bench runs the same lane at 16 Gb/s at tt, with the bench clock at 8 GHz and the block simulations, the model and the training at that rate (`make lane16`). In the CI run of 5b2990b it made no error in 254 compared bits, with an eye of 100.31 mV. It trained CTLE code 5, tap 1 at 0 and tap 2 at -14. The model's eye is 2.01% from the lane's, its h(-1), h0 and h1 are within 1.46 mV of the lane's fit, and the lane's eye peaks at the model's phase. The own row `lane16_model_agreement` holds the model within 5% of the lane at that rate.

### Crossed corners

`make crossings` runs the lane, gainstage, offset_loop, dfe and slicer benches at six crossings of process, supply, temperature and passives outside the locked corners, and writes doc/crossed_corners.rst. The clock and cal_settling benches are not among its benches. Its last run was made by hand on commit 1f08344, when the gainstage bench still printed the offset loop's figures. It has not been run on the active integrator, the differential clk_buf, the trim-only data references or the signed tap 2. Single benches at three crossings on commit 141f5fe, through the configuration that `make crossings` writes and recorded whole under tests/cases/crossings, found two new misses. At slow and cold the clock bench misses its phase spacing by 11.5 ps and the dfe and lane decks find no operating point (doc/notes/clk_buf-slow-cold.rst). At passives high the lane makes no error with a 170.3 mV eye, but its fitted h1 lies 8.7 mV from the model's (doc/notes/lane-passives-high-cursor-gap.rst).

| Crossing | Lane errors | Lane eye (mV) |
|---|---|---|
| slow and cold | 0 | 134.4 |
| fast and hot | 0 | 61.1 |
| passives high | 0 | 148.1 |
| passives low | 0 | 64.6 |
| slow with passives low | 0 | 40.2 |
| fast with passives high | 0 | 190.3 |

With slow transistors and passives at ×0.8, every zero of the CTLE lies 1.56 times higher, training takes the top code, and the eye misses 60 mV. Bit 2 of the CTLE code carries 105 fF a side so that the other low-passive crossings keep their eye, and a larger step takes the gain stage past its linear range at ss (doc/notes/ctle-low-passive-crossings.rst). The gain stage's PRBS7 output runs past its linear range at slow and cold, passives high and fast with passives high. At slow with passives low the gain stage misses its gain, compression, offset loop gain, offset removed and tail headroom (doc/notes/gainstage-plot-destroy.rst). Every dfe and slicer row is met, and the dfe bench reruns a loop whose overdrive misses 15 mV by more than 1 mV on a secant from its own samples (doc/notes/dfe-overdrive-calibration.rst). These misses stand on the pending list as `crossed_corners`.

### Logic layout

The `flow` bench runs the logic through the stock OpenROAD flow for ASAP7 (flow/) in CI. The constraints put ckdiv at 640 ps with a 5% derate, and input delays on dout and eout from the transistor demux at the slow and fast corners, launched on the falling edge of ckdiv. Every flop runs on ckdiv. The word logic runs on gated copies of ckdiv from the kit's integrated clock gate, which pulse on the edges that raise ckword, so the paths between word registers are two-cycle paths. ckword is a generated clock only at its port, where it times the register bus and the codes (doc/logic.rst, Clocks and reset). The bench routes the design and then times it with OpenSTA one corner at a time on the extracted parasitics. The `constraints` bench reads the same constraints on the synthesised netlist in about a minute, and its own rows hold ckdiv to 640 ps and the word clock to 1280 ps. The planted fault `flow_period` loosens ckdiv to 700 ps and fails the ckdiv row.

| Figure | CI run of 5b2990b |
|---|---|
| Cells routed | 13,858 |
| Flops | 1,491 |
| Routing violations | 0 |
| Worst path at the slow corner | 9 cells deep |

The slack at each corner is in the results table. The flow's settings and the attempts to shorten it are in doc/notes/flow-run-time.rst. The repairs that closed the word logic are in doc/notes/flow-word-logic-timing.rst, flow-word-enable-fanout.rst and flow-adder-chains.rst.

### Plots

Each plot is drawn by its script in doc/plots. The routed logic's picture was drawn from the flow folder of the CI run of 08f0f71, before the RTL took the signed tap 2, and the flow folder of the CI run of 5b2990b keeps no final layout.

| Plot | Contents | From |
|---|---|---|
| doc/plots/lane_eye_tt.png | eye at the summer output, transistor lane at tt | CI run of 5b2990b |
| doc/plots/bathtub_ss.png | the model's bathtub at ss | CI run of 5b2990b |
| doc/plots/training_ss.png | the training trace at ss, trained again on the parameters of that run's budget bench | CI run of 5b2990b |
| doc/plots/scan_ss.png | the margin scan against the model's error probability at ss | CI run of 5b2990b |
| doc/plots/gainstage_ss.png | the gain stage's response with and without its varactors at ss | CI run of 5b2990b |
| doc/plots/lane_eye_ss.png, lane_eye_ss_wirescale2.png | the lane's eye at ss at `wirescale` 1 and 2 | `make wireload` on commit 4acd97c |
| doc/plots/flow_layout.png | the routed logic | CI run of 08f0f71 |
| doc/plots/channel_loss.png | the channel's loss | the channel model |

![Eye at the summer output, transistor lane at tt](doc/plots/lane_eye_tt.png)

## Sign-off

The project needs the `signoff` command. It runs every bench of signoff/kalvex.toml at the typical, slow and fast corners and holds each figure to the locked limits in signoff/kalvex.limits.toml, which are copied unchanged from the specification's lock. Only a run whose last line is SIGNOFF PASS is signed off. Until every row is met, a run ends in SIGNOFF OPEN, and every row, cell, bench and fault that is not met or not built stands in signoff/pending with its reason. CI prints that list.

CI aims at the specification's 30 minutes of wall time and may take 10,800 CPU seconds. The CI run of 4b837b3 took 1964 s, 164 s over the 30 minutes, and 10,675 CPU seconds, 125 s inside the limit, with the times below on 8 cores. The wall time stands on the pending list as `ci_time`. The whole run was timed by `/usr/bin/time` around `.ci/run`. The wall time of the benches and checks is signoff's, and the flow's CPU time is the sum of the CPU times that its steps log.

| Part | Wall time (s) | CPU time (s) | User (s) | System (s) |
|---|---|---|---|---|
| Whole CI run | 1964 | 10,675 | 10,446 | 229 |
| Specification's benches | 1744 | not recorded | not recorded | not recorded |
| `flow` bench, within the benches | 1053 | 3,064 | 2,915 | 149 |
| Faults check | 50 | not recorded | not recorded | not recorded |
| pytest tests | 144 | not recorded | not recorded | not recorded |

The lane, budget and slicer benches print their CPU times, and took those below at each corner in the same run. The lane's figure includes its block simulations, training and noise analysis. A bench's CPU time grows with what runs beside it (doc/notes/lane-cpu-time.rst).

| Bench | tt (CPU s) | ss (CPU s) | ff (CPU s) |
|---|---|---|---|
| `lane` | 474.5 | 439.5 | 505.0 |
| `budget` | 209.2 | 177.0 | 210.5 |
| `slicer` | 380.1 | 321.1 | 492.2 |

The CI run of 5b2990b, whose benches and cells are those of 4b837b3, took 1904 s and 10,364 CPU seconds, and the CI run of a6bf902, whose benches differ from them only in how one constant of the lane bench is written, took 2110 s and 11,424 CPU seconds, over both bounds, with the flow at 1181 s and 3,500 CPU seconds. The CPU time of the same benches therefore moves by about 1,000 s from one run to the next, more than the margin under the limit (doc/notes/ci-cpu-time.rst). The flow started 689 s after the first bench, and its 1053 s set the wall time. CI has not been run on a machine with two cores, where the flow alone would take at least half of its 3,064 CPU seconds, about 26 minutes. Earlier CI runs and their times are recorded in doc/notes/run-history.rst.

## Use

Two commands do all the set-up (a Python venv from PyPI, the netlists from xschem) and then run:

```
make lane CORNER=tt     # block simulations, training by the logic on the model, then the transistor lane
bash .ci/run            # every test, then signoff run on signoff/kalvex.toml
```

| Target | Runs |
|---|---|
| `make lane CORNER=ss` | the `lane` bench at one corner, printing the trained codes and errors over bits simulated |
| `make budget CORNER=ss` | block simulations and the model's peak-distortion eye, statistical eye and margins |
| `make bist CORNER=ss` | the logic's own cases, then the PRBS checker and margin scan in Verilator with cocotb on the model |
| `make lane16` | the `lane16` bench, the lane at 16 Gb/s at tt |
| `make flow` | the `flow` bench of CI by hand, the logic through the stock OpenROAD flow timed at the slow and fast corners, and doc/plots/flow_layout.png (about 35 minutes on four threads) |
| `make crossings` | the lane, gainstage, offset_loop, dfe and slicer benches at the six crossed corners, and the results part of doc/crossed_corners.rst |
| `make wireload CORNER=ss` | the lane, budget, dfe and gainstage benches at `wirescale` 1 and 2, and doc/wireload.md, the table of each figure's change |
| `make datasheet` | doc/datasheet.md from the report of the last whole `signoff run` and doc/wireload.md |
| `make lint` | Verilator's lint of the RTL |
| `make sim DECK=... CORNER=...` | one design deck of benches/blocks by hand |

`.ci/run` calls `make test`, the project's test command. The tools `ngspice`, `xschem`, `verilator`, `iverilog` and `signoff` and the ASAP7 kit under `$PDK_ROOT` must be on the machine.

## Cells

Each leaf cell is one xschem schematic in xschem/cells, drawn with the project's symbols in xschem/devices. Every device carries a comment with the reason for its size, and every net an estimated wire load, which `wirescale` scales. Resistors and capacitors scale with the corner parameters `rscale` and `cscale`. The levels above the leaf cells are hand-written SPICE in spice/.

| Cell | Function |
|---|---|
| `rx_term` | 50 Ω per side to a decoupled centre tap at 0.86 VDD, 150 fF of pad and ESD per side, and 40 Ω secondary ESD resistors from the pads to the CTLE |
| `rx_bias` | reference current vbg / 20 kΩ, mirrored into one gate voltage per block, and a constant-gm beta multiplier with start-up that gives half of the gain cells' bias, so their gain follows the passives in part. `vbg` is a 0.40 V reference, fed through 1 kΩ in every bench that holds `rx_bias`; every bias current, and with it the threshold and trim steps, scales with it |
| `ctle` | input divider at the pad whose bypass capacitors pass the whole pad swing above about 1 GHz, then a source-degenerated pair. Each bit of the 3-bit code shunts the divider as it adds degeneration capacitance (15, 30 and 105 fF a side), so a higher code lowers the zero and the low-frequency gain together. A dummy pair takes the current during `cal`. |
| `gain_cell` | active-feedback cell whose input and feedback pairs are degenerated on split tails, so its gain neither expands nor compresses at data swing, with 80-fin cross-coupled varactor pairs across its second stage, which cancel a quarter of the first-stage node that sets the bandwidth |
| `doc` | active integrator of the offset loop (2 MΩ in, 10 pF Miller capacitor per side, two-stage amplifier) and its subtracting pair |
| `summer` | main pair degenerated to a gain of about 0.57, which leaves room above the largest trained main cursor within the error threshold's range, and two 6-bit tap DACs into one load pair whose cleared unit sources are switched off |
| `strongarm` | StrongARM latch with a reference pair, an SR latch and buffered output drivers for the tap load |
| `slicer_ref` | the error slicer's reference: signed trim and threshold DACs into a resistor pair on a common resistor that sets the common mode |
| `slicer_trim` | the data slicer's reference: a trim DAC with the trim step, range and common mode of `slicer_ref`'s, whose upper two bits drive three equal cells and whose cells run at low current density on stacks of two, so that its steps hold under mismatch |
| `clk_buf` | one differential receiver for both phases (two self-biased complementary pairs whose tails follow their outputs' common mode), then an inverter chain each for ck0 and ck180, with a spare inverter that gives ck180 the gate load of ck0, so ck180 follows ck0 by half a period on a skewed and unbalanced bench clock (own row `clock_phase_spacing`) |
| `clk_div` | divide-by-2 and divide-by-4 with reset, of static master-slave flops, clocking both demuxes |
| `demux` | 2:8 deserializer of static master-slave flops, so no node floats while the clocks stand still |

## Logic

The logic is described in doc/logic.rst: its modules, the reset order, the bring-up sequence, offset calibration, adaptation, the margin scan and the PRBS checker. Its ports and registers are below.

| Port | Direction | Meaning |
|---|---|---|
| `ckdiv` | in | divided clock from `clk_div`, 1.5625 GHz |
| `rstb` | in | reset, low at power-up, asynchronous |
| `dout[7:0]`, `eout[7:0]` | in | data and error bits, changing on the falling edge of `ckdiv` |
| `bus_addr[4:0]`, `bus_wdata[31:0]`, `bus_we` | in | register bus, sampled on the rising edge of `ckword` |
| `bus_rdata[31:0]` | out | read data, registered, valid one `ckword` cycle after the address |
| `ckword` | out | word clock, 781.25 MHz, which also clocks the register bus |
| `ctle[2:0]` | out | CTLE code |
| `tap1[5:0]`, `tap2[5:0]` | out | DFE tap codes, tap 1 unsigned, tap 2 a magnitude |
| `tap2_neg` | out | tap 2 negative, which swaps the decision that drives tap 2 |
| `trim_de`, `trim_ee`, `trim_do`, `trim_eo` (each `[5:0]`) | out | slicer trims, sign and magnitude, bit 5 set for a negative trim |
| `thr[5:0]`, `thr_neg` | out | error-slicer threshold magnitude and sign |
| `cal` | out | steers the CTLE current into its dummy pair during offset calibration |
| `status[3:0]` | out | status code of the sequencer |
| `pattern[15:0]` | out | PRBS generator word, bit 0 earliest |

### Registers

Addresses are word addresses on the 32-bit bus. A write takes effect on the rising edge of `ckword` with `bus_we` high. Writing a register that is not listed has no effect, and reading one returns zero. Waits and time-outs count `ckword` cycles (1.28 ns). The waits, time-outs and `SCAN_BITS` hold 24 bits, `LMS_STEP` 20 bits, and `CAL_WINDOW` and `LMS_SETTLE` 16 bits. Higher bits of a write are dropped and read back as zero. A register reads back what was written, and each loop raises a setting below its least value to that value when it starts. Each loop copies its settings when it starts, so a write during a search, an adaptation or a scan takes effect at the next start.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | `COMMAND` | W | 0 | bit 0 starts the bring-up, bit 1 starts a margin scan, bit 2 clears the PRBS checker and its counters and reloads the generator with ones, bit 3 flips one generator bit. Each bit acts for one cycle and reads as 0. |
| 0x01 | `CTLE` | RW | 0 | CTLE code in bits 2:0 |
| 0x02 | `PRBS_CONTROL` | RW | 0 | bit 0 selects PRBS31 (else PRBS7), bit 1 loops the generator into the checker. Every write reloads the generator with ones and clears the lock-lost bit. |
| 0x03 | `BIAS_WAIT` | RW | 7,813 (10 µs) | wait after start, before `cal` is set |
| 0x04 | `CAL_WAIT` | RW | 1,406,250 (1.8 ms) | wait after setting `cal` and again after releasing it |
| 0x05 | `CAL_WINDOW` | RW | 256 | words counted at each trim trial, at least 16 |
| 0x06 | `CAL_TIMEOUT` | RW | 65,536 | longest trim search |
| 0x07 | `LMS_STEP` | RW | 64 | net votes for one code step of a tap or the level, 1 to 262,144 |
| 0x08 | `LMS_SETTLE` | RW | 4,096 | words in one settling window of the adaptation, at least 16 and four times `LMS_STEP` |
| 0x09 | `ADAPT_TIMEOUT` | RW | 1,048,576 | longest adaptation |
| 0x0A | `LEVEL_INIT` | RW | 16 | data level at the start of adaptation, in threshold codes |
| 0x0B | `SCAN_BITS` | RW | 100,000 | bits counted at each scan step, at least 256 |
| 0x0C | `TAP2_INIT` | RW | 0 | tap 2 at the start of adaptation, magnitude in bits 5:0 and bit 6 set for a negative code |
| 0x10 | `STATUS` | R | 0 | bits 3:0 status code, bit 4 ready, bit 5 scan running, bit 6 scan done, bit 7 checker locked, bit 8 data level at full scale, bit 9 checker lost its lock since the last clear, bit 10 the last adaptation window held no usable data |
| 0x11 | `CAL_FLAGS` | R | 0 | out-of-range flags of `de`, `ee`, `do` and `eo` in bits 0 to 3 |
| 0x12 | `TRIMS` | R | 0 | trims of `de`, `ee`, `do` and `eo` in bits 5:0, 11:6, 17:12 and 23:18, as on the ports |
| 0x13 | `TAPS` | R | 0 | tap 1 in bits 5:0, the magnitude of tap 2 in bits 11:6, data level in bits 17:12, bit 18 set for a negative tap 2 |
| 0x14 | `SCAN_RESULT` | R | 0 | last clean code above the centre in bits 5:0 and below it in bits 11:6, last code scanned above and below in bits 17:12 and 23:18 |
| 0x15 | `PRBS_ERRORS` | R | 0 | checker errors since the last clear, saturating, and held once the bit count saturates. Reading it copies the bit count for `PRBS_BITS` and `PRBS_BITS_HIGH`. |
| 0x16 | `PRBS_BITS` | R | 0 | bits 31:0 of the 48-bit count of bits compared, as copied at the last read of `PRBS_ERRORS`, saturating |
| 0x17 | `SCAN_MISSES_POS` | R | 0 | misses counted at the first missed code above the centre in bits 15:0 and at the code after it in bits 31:16, saturating |
| 0x18 | `SCAN_MISSES_NEG` | R | 0 | the same below the centre |
| 0x19 | `SCAN_MISSES_LAST` | R | 0 | misses at the last code scanned, above the centre in bits 15:0 and below it in bits 31:16, saturating |
| 0x1A | `PRBS_BITS_HIGH` | R | 0 | bits 47:32 of the copied bit count in bits 15:0 |

### Calibration wait

The `CAL_WAIT` reset value of 1,406,250 words is 1.8 ms at 12.5 Gb/s. The `cal_settling` bench sets `cal` on the CTLE, the gain stage and the loaded summers, with the offset loop held at its state with `cal` released. It measures the time for the offset at the summer output to come within 1/e of its jump. The settling stays within 7% of the loop's small-signal time constant, because the integrator takes the sense through 2 MΩ into a node that its amplifier holds still, so nothing clips on the jump. The own row `cal_wait_settling` holds the reset wait to at least five settling times at every corner. At ss the wait is 10.5 settling times, which leaves under 0.01 mV of a 6 mV jump. The jumps and settling times below are from `signoff sim` of `cal_settling` at each corner, and the settling times and the ratio are the same in the CI run of 5b2990b.

| Corner | Offset jump (mV) | Settling to 1/e (µs) | Small-signal time constant (µs) | `CAL_WAIT` over the settling |
|---|---|---|---|---|
| tt | 8.3 | 93.1 | 87.9 | 19.33 |
| ss | 6.0 | 171.7 | 161 | 10.48 |
| ff | 9.4 | 54.4 | 51.5 | 33.06 |

## Model

kalvex/model.py is the numpy model. kalvex/blocks.py runs the block simulations at a corner in ngspice and writes the model's parameters:

- the pulse response at the slicer input for every CTLE code, with both summers on the gain stage
- the signed tap steps
- the threshold and trim steps at the slicer input, from the error slicer's decision points at full-scale codes
- the slicer's offset and sensitivity
- the corners of the AC coupling and the offset loop
- the offset jump and settling when `cal` changes, and the data left during `cal`
- the ck0 to ck180 spacing

The slicer's deck, its ngspice session and its searches are in kalvex/slicer.py, shared with the slicer and threshold benches. The sensitivity search tries every input after a lead of the other sign, and it stops with an error when every input resolves. The model keeps post-cursors until the pulse's tail stays below 0.05 mV, at most 64 of them. It picks the CTLE code and phase of the widest eye at 1e-12. It gives the peak-distortion eye, the statistical eye with 1.5 mV rms noise and 1 ps rms jitter, the bathtub, the margins and the wander. The statistical eye is the inverse transform of the product of every residual cursor's two-point transform cos(ωr), the noise's Gaussian and the bin's width, on a voltage grid of a third of the noise, so no cursor is moved onto the grid (doc/notes/model-eye-grid.rst). Its slicer view gives each bit's data and error decisions to the logic benches, in the demux's order (`CK0_PARITY`). The lane bench matches the bits of every `dout` and `eout` position with each slicer's own decisions, and the own row `demux_positions` holds each position to the slicer that the view puts there. Every weight keeps the sign that it was measured with.

## Conventions

| Signal | Convention |
|---|---|
| Polarity | Every stage is non-inverting: a transmitted one arrives as inp > inn at the slicer and gives qp = 1. |
| Taps | The summer output is y = x − w1·s1 − w2·s2, with s = +1 when dXp is high, about 1.2 mV a step for tap 1 and 0.62 mV for tap 2. Tap 1 is unsigned, so it rests at 0 against a negative cursor. Tap 2 runs from −63 to 63, and a negative code sets tap2_neg, which gives w2 < 0. |
| Threshold | refp − refn is the slicer threshold. A positive threshold raises the decision point, so fewer ones. |
| Trim | A positive trim raises the decision point. trim5 set gives a negative trim, trim[4:0] about 2 mV a step at the slicer input. |
| Error threshold | thr[5:0] about 3 mV a step, negative with thr_neg set. |
| Words | dout and eout change on the falling edge of ckdiv and are captured on its rising edge, bit 0 earliest. Even positions carry the ck180 half (slicers do and eo) and odd positions the ck0 half (de and ee). |

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics and the project's device symbols |
| spice/ | hand-written levels above the leaf cells |
| channel/ | the channel netlist, generated by `python -m kalvex.channel` |
| benches/ | signoff benches, and in benches/blocks each cell's design deck, run by `make sim DECK=... CORNER=...` |
| kalvex/ | channel model, numpy model, block simulations, training, PRBS, measurement code, the ngspice runner, and the generators of doc/wireload.md and doc/datasheet.md |
| rtl/ | the logic, one SystemVerilog module a file |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review table, notes on each design failure and the run history in doc/notes, the plots, and the generated doc/wireload.md and doc/datasheet.md |
| tests/ | pytest tests, and tests/logic with the cocotb and Icarus benches of the logic; tests/cases holds inputs the project writes itself |
