# Kalvex

Kalvex is the host-side NRZ receiver lane of an optical module's retimer. It receives 12.5 Gb/s data through a host board trace and the module edge connector, equalizes it with a source-degenerated CTLE, an inductorless two-cell gain stage and a two-tap DFE, and samples it at half rate with StrongARM slicers. The design is pre-layout, at transistor level on the ASAP7 predictive kit (low-threshold FinFETs, 0.70 V ±5%, 0 to 95 °C).

The gain stage sets the design apart. Each of its two cells is an active-feedback amplifier whose bandwidth is widened by negative Miller capacitance from cross-coupled MOS varactor pairs, after section 2.1 of "Design of 15 Gb/s inductorless limiting amplifier with RSSI and LOS indication in 65nm CMOS" (High Technology Letters, 2014). A DC-offset-cancellation loop integrates the stage output in an active integrator, a two-stage amplifier with Miller capacitors, and subtracts the offset at the stage input, after section 2.3 of the same paper with its RC low-pass replaced. The input and feedback pairs of each cell are degenerated on split tails, so the stage neither expands nor compresses at the lane's swing, and the CTLE takes half of the pad swing at a tap of the termination. The chain is then linear up to the summer, and the lane's cursors agree with the model's small-signal pulse responses (doc/notes/gain_cell-expansion.rst, doc/notes/ctle-tail-headroom.rst).

```
bench TX      channel           rx_term    ctle      gain stage                      dfe_half x2           demux x2
PRBS7 -----> RLGC, 100 nF ---> 50 ohm --> 3-bit --> gain_cell -> gain_cell ------> summer, data and --> 2:8 data  --> dout[7:0]
450 mVppd    14.25 dB at        150 fF     code         ^                   |       error strongarm,     2:8 error --> eout[7:0]
50 ohm       6.25 GHz           per pad                 +----- doc <--------+       slicer_trim,
                                                                                    slicer_ref
bench clock 6.25 GHz ---> clk_buf ---> ck0, ck180 ---> slicers, demux, clk_div ---> ck2, ck4, ckdiv
                                                                 kalvex_logic (rtl/) <--- dout, eout, ckdiv
```

The lane trains itself as the product will. Logic on the same die (`kalvex_logic`, synthesizable SystemVerilog) calibrates each slicer's offset with the CTLE's current steered into a dummy pair, adapts both DFE taps and the data level by sign-sign LMS, checks PRBS7 and PRBS31, and scans the vertical margin with the error slicer. A numpy model built from block simulations at each corner gives the statistical eye, the margins and the slicer decisions that the logic is trained on.

## Results

All figures are from the whole `signoff run` that `bash .ci/run` made on a clean clone of commit 651974d with an empty HOME, in 1715 s of wall time and 9,279 CPU seconds (user and system) on 8 cores with nothing else running, inside both the specification's 30 minutes and the 10,800 CPU seconds that CI may take. It ended in SIGNOFF OPEN: 67 of the 68 specification items are met, and the one missed, the own row `main_cursor_over_noise`, stands on the pending list. The faults check caught all four planted faults. The stretch rows are printed and gate nothing. doc/datasheet.md collects every figure of the same run (`make datasheet` in that clone), with each cell's supply current and energy at tt, and the pending list as that commit held it; signoff/pending holds the list restated from the run.

| Row | Limit | From | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| PRBS7 errors at 12.5 Gb/s, typical corner (transistors) | ≤ 0 errors | schematic | 0 errors |  |  | met |
| PRBS7 errors at 12.5 Gb/s at every corner (transistors) | ≤ 0 errors | schematic | 0 errors | 0 errors | 0 errors | met |
| Bits compared after settling, two PRBS7 periods (transistors) | ≥ 254 bits | schematic | 254 bits | 254 bits | 254 bits | met |
| Inner eye height at the data slicer input at the sampling instant (transistors) | ≥ 60 mV | schematic | 104.5 mV | 101.1 mV | 84.47 mV | met |
| Energy per bit with clock buffers (transistors) | ≤ 1.5 pJ/bit | schematic | 0.7344 pJ/bit |  |  | met |
| Model eye height against the transistor lane's | ≤ 20 % | model against schematic | 1.75 % | 1.54 % | 0.22 % | met |
| PRBS7 errors at 16 Gb/s, typical corner (transistors, stretch) | ≤ 0 errors | schematic | 0 errors |  |  | met (stretch) |
| Gain stage low-frequency gain, loaded by the summers | ≥ 7 dB | schematic | 10.53 dB | 8.803 dB | 11.19 dB | met |
| Gain stage -3 dB bandwidth, loaded by the summers | ≥ 8 GHz | schematic | 20.59 GHz | 15.58 GHz | 26.43 GHz | met |
| Gain stage output 1 dB compression | ≥ 500 mVppd | schematic | 625.4 mVppd | 578.2 mVppd | 649.8 mVppd | met |
| Bandwidth gained by the negative Miller varactors (stretch) | ≥ 25 % | schematic | 28.06 % | 21.52 % | 32.23 % | missed (stretch) |
| Worst differential return loss to 6.25 GHz, with pad and ESD capacitance | ≤ -10 dB | schematic | -16.03 dB | -13.49 dB | -15.13 dB | met |
| Channel differential insertion loss at 6.25 GHz, pads excluded | ≥ 14 and ≤ 14.5 dB | schematic | 14.25 dB |  |  | met |
| Worst residual offset at the slicer input after trim, over the mismatch run | ≤ 5 mV | schematic | 1.756 mV | 0.911 mV | 1.583 mV | met |
| Seeded mismatch samples in the slicer run | ≥ 20 samples | schematic | 20 samples | 20 samples | 20 samples | met |
| Worst slicer offset before trim, over the mismatch run | printed | schematic | 33.15 mV | 32.88 mV | 33.4 mV | measured (stretch) |
| Standard deviation of slicer offset before trim | printed | schematic | 14.07 mV | 14.05 mV | 14.19 mV | measured (stretch) |
| Error-slicer threshold step, referred to the slicer input | ≥ 2.7 and ≤ 3.3 mV | schematic | 3.047 mV | 3.035 mV | 3.078 mV | met |
| Worst differential nonlinearity of the threshold DAC | ≤ 0.5 LSB | schematic | 0.0163 LSB | 0.0096 LSB | 0.0389 LSB | met |
| First-tap loop from sampling edge to 90% settling at the other summer, 15 mV overdrive | ≤ 1 UI | schematic | 0.5046 UI | 0.7185 UI | 0.3815 UI | met |
| Eye height at 1e-12 less 10 mV offset (model) | ≥ 15 mV | model | 62.27 mV | 57.97 mV | 42.57 mV | met |
| Eye width at 1e-12 (model) | ≥ 0.2 UI | model | 0.616 UI | 0.635 UI | 0.607 UI | met |
| Eye height at 1e-12 lost to PRBS31 wander from the offset loop, beyond that of the channel's AC coupling (model) | ≤ 1 mV | model | 0.048 mV | 0.034 mV | 0.059 mV | met |
| Scanned eye height, 1e5 bits a step, against the model's eye at 1e-5 | ≤ 2 steps | model | 1.88 steps | 0.41 steps | 0.85 steps | met |
| Self-checking logic bench failures, loops closed around the model | ≤ 0 failures | logic | 0 failures |  |  | met |
| Logic bench cases run, one with calibration out of range | ≥ 8 cases | logic | 23 cases |  |  | met |
| Outputs unknown after reset | ≤ 0 outputs | logic | 0 outputs |  |  | met |
| Routing violations in the stock OpenROAD flow | ≤ 0 violations | layout of the logic | 0 violations |  |  | met |
| Worst setup slack at the slow corner, 5% derate | ≥ 0 ps | layout of the logic | 11.3 ps |  |  | met |
| Worst hold slack at the slow corner, 5% derate | ≥ 0 ps | layout of the logic | 31.81 ps |  |  | met |
| Worst setup slack at the fast corner, 5% derate | ≥ 0 ps | layout of the logic | 347.7 ps |  |  | met |
| Worst hold slack at the fast corner, 5% derate | ≥ 0 ps | layout of the logic | 12.03 ps |  |  | met |
| On-chip variation derate applied in the flow's timing | ≥ 5 % | layout of the logic | 5 % |  |  | met |
| Period of ckdiv in the flow's constraints, 1.5625 GHz (own row) | ≤ 640 ps | constraints of the logic | 640 ps |  |  | met |
| Period of the word clock in the flow's constraints, 781.25 MHz (own row) | ≤ 1280 ps | constraints of the logic | 1280 ps |  |  | met |
| Error-slicer ones paired with a data zero after the demux (own row) | ≤ 0 bits | schematic | 0 bits | 0 bits | 0 bits | met |
| Error-slicer ones in the compared window, so the alignment check can fail (own row) | ≥ 20 bits | schematic | 128 bits | 128 bits | 128 bits | met |
| Cells' energies per bit against the lane's, from the ammeter in each cell's supply (own row) | ≤ 1 % | schematic | 0 % | 0 % | 0 % | met |
| Model's trained main cursor over the rms noise at the even summer's output, 1 MHz to 1 THz (own row) | ≥ 50 ratio | model and schematic | 31.74 ratio | 30.92 ratio | 23.68 ratio | missed, pending |
| Largest gap between the lane's least-squares h(-1), h0 and h1 at the summer output and the model's (own row) | ≤ 3 mV | model against schematic | 1.27 mV | 0.52 mV | 0.29 mV | met |
| Sampling phase of the lane's highest eye against the model's phase, from a 1 ps scan (own row) | ≥ -3 and ≤ 3 ps | model against schematic | -1 ps | -1 ps | 1 ps | met |
| Model eye height against the transistor lane's, held closer than the locked row (own row) | ≤ 5 % | model against schematic | 1.75 % | 1.54 % | 0.22 % | met |
| CTLE code trained by the logic on the model, below the top code of 7 (own row) | ≤ 6 code | model | 4 code | 2 code | 4 code | met |
| Worst CTLE tail VDS less its saturation voltage, at rest and on the longest PRBS7 runs through the channel (own row) | ≥ 0 mV | schematic | 94.98 mV | 45.7 mV | 134.9 mV | met |
| Code 7 peaking of the CTLE below that of the same cell with ideal tails (own row) | ≤ 3 dB | schematic | 1.989 dB | 2.463 dB | 1.818 dB | met |
| Worst tail VDS less its saturation voltage in the gain stage, up to the compression point (own row) | ≥ 0 mV | schematic | 49.8 mV | 3.373 mV | 85.01 mV | met |
| Output of the gain stage on PRBS7 through the channel at 450 mVppd, below its 1 dB compression point, worst CTLE code (own row) | ≥ 3 dB | schematic | 4.613 dB | 3.548 dB | 7.28 dB | met |
| Output range of the gain stage within 1 dB of its small-signal incremental gain, above its PRBS7 output through the channel, worst CTLE code (own row) | ≥ 1 dB | schematic | 3.051 dB | 1.181 dB | 1.884 dB | met |
| Offset loop gain, so the loop removes at least 95% of the stage's offset (own row) | ≥ 20 | schematic | 41.14 | 28.4 | 42.74 | met |
| Offset loop closed-loop corner, from the CTLE input to the stage output (own row) | ≤ 4 kHz | schematic | 2.014 kHz | 0.9788 kHz | 3.267 kHz | met |
| Share of a 10 mV offset on a first-stage input device that the offset loop removes at the stage output (own row) | ≥ 95 % | schematic | 97.38 % | 96.18 % | 97.49 % | met |
| Eye height at 1e-12 less 10 mV offset, with the corner's simulated front-end and slicer noise and clock jitter where they exceed 1.5 mV and 1 ps rms (model) (own row) | ≥ 15 mV | model | 50.2 mV | 47.12 mV | 28.34 mV | met |
| Eye width at 1e-12, with the corner's simulated front-end and slicer noise and clock jitter where they exceed 1.5 mV and 1 ps rms (model) (own row) | ≥ 0.2 UI | model | 0.567 UI | 0.571 UI | 0.517 UI | met |
| Tap 1 step at the summer output at code 32, of the sign that cancels a positive first post-cursor (own row) | ≥ 1 mV | schematic | 1.304 mV | 1.272 mV | 1.326 mV | met |
| Cases of tests/logic/lane_cases.py that left no result (own row) | ≤ 0 cases | logic | 0 cases |  |  | met |
| Outputs off their reset value while rstb is low or before the word logic leaves reset (own row) | ≤ 0 outputs | logic | 0 outputs |  |  | met |
| ckword not started by the third rising ckdiv edge after rstb rises, or not at half the ckdiv rate (own row) | ≤ 0 errors | logic | 0 errors |  |  | met |
| div_rst_n not released on the second ckdiv edge, or the word resets not released together two enabled edges later (own row) | ≤ 0 errors | logic | 0 errors |  |  | met |
| Mismatch samples whose offset lies beyond the trim range (own row) | ≤ 0 samples | schematic | 0 samples | 0 samples | 0 samples | met |
| PRBS7 errors at 12.5 Gb/s with every wire load doubled (transistors) (own row) | ≤ 0 errors | schematic |  | 0 errors |  | met |
| Bits compared after settling with every wire load doubled (transistors) (own row) | ≥ 254 bits | schematic |  | 254 bits |  | met |
| Inner eye height at the data slicer input with every wire load doubled (transistors) (own row) | ≥ 60 mV | schematic |  | 94.11 mV |  | met |
| Model eye height against the transistor lane's with every wire load doubled (own row) | ≤ 20 % | model against schematic |  | 1.6 % |  | met |
| Eye height at 1e-12 less 10 mV offset with every wire load doubled (model) (own row) | ≥ 15 mV | model |  | 53.3 mV |  | met |
| Eye width at 1e-12 with every wire load doubled (model) (own row) | ≥ 0.2 UI | model |  | 0.616 UI |  | met |
| Eye height at 1e-12 less 10 mV offset with every wire load doubled, with the corner's simulated noise and jitter where they exceed 1.5 mV and 1 ps rms (model) (own row) | ≥ 15 mV | model |  | 42.9 mV |  | met |
| Eye width at 1e-12 with every wire load doubled, with the corner's simulated noise and jitter where they exceed 1.5 mV and 1 ps rms (model) (own row) | ≥ 0.2 UI | model |  | 0.552 UI |  | met |
| Eye height at 1e-12 lost to PRBS31 wander from the offset loop with every wire load doubled (model) (own row) | ≤ 1 mV | model |  | 0.034 mV |  | met |
| Error-slicer ones paired with a data zero after the demux, every wire load doubled (own row) | ≤ 0 bits | schematic |  | 0 bits |  | met |
| Error-slicer ones in the compared window with every wire load doubled, so the alignment check can fail (own row) | ≥ 20 bits | schematic |  | 128 bits |  | met |
| Bits compared after settling at 16 Gb/s, two PRBS7 periods (transistors) (own row) | ≥ 254 bits | schematic | 254 bits |  |  | met (stretch) |
| Error-slicer ones paired with a data zero after the demux at 16 Gb/s (own row) | ≤ 0 bits | schematic | 0 bits |  |  | met (stretch) |
| Model eye height against the transistor lane's at 16 Gb/s (own row) | ≤ 5 % | model against schematic | 3 % |  |  | met |
| Demux launch after the fall of ckdiv outside the window of the flow's input delay table (own row) | ≤ 0 ps | schematic | 0 ps | 0 ps | 0 ps | met |

The logic bench keeps one listed miss, `large_main_cursor`, whose main cursor lies beyond the error threshold's full scale by construction. It is printed on every run and counted apart from the failures. The scanned eye height is the sum of each sign's edge, fitted to the miss counts of the last steps, because the last clean code alone reads 1.3 to 1.6 steps low (doc/notes/logic-scan-edge-reading.rst). The varactors widen the gain stage by 28.1%, 21.5% and 32.2% at tt, ss and ff against cells without them, short of the 25% stretch goal at ss (doc/notes/gain_cell-varactor-widening.rst).

Since that run, the data slicers take their reference from a trim-only cell and the error slicers' references run at a third of their current, so the lane takes 0.6973 pJ/bit at tt against the table's 0.7344 with the same eye, errors and cursors (`signoff sim` of `lane` at tt on commit e5e2fc4). The own row `energy_close` holds the lane at 0.70 pJ/bit or less at tt.

### Training

Each corner's `lane` run simulates the blocks, builds the model and trains the codes with the logic in Verilator on the model's slicer decisions: offset calibration with `cal` set, then sign-sign LMS on both taps and the data level, at the CTLE code of the model's widest eye. The transistor lane then runs with those codes, ck0 on the model's best phase and the error threshold at half the trained data level. The CI run of 651974d trained these codes and printed the cursors below. The lane's cursors are a least-squares fit of the summer output at the data slicers' sampling instants to the sent bits, with the taps' weights added back, so they compare with the model's, which have no taps:

| Corner | CTLE | Tap 1 | Tap 2 | Data level | Trims | h(-1), h0, h1, h2 (model) | h(-1), h0, h1, h2 (lane fit) | Model eye | Lane eye | Model error | Lane's eye peak |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0 | 0 | 22 | 0, 0, 0, 0 | 1.1, 66.0, -1.8, -6.2 mV | 0.8, 66.1, -0.6, -6.4 mV | 102.7 mV | 104.5 mV | 1.75% | -1 ps |
| ss | 2 | 5 | 0 | 20 | 0, 0, 0, 0 | 2.8, 60.1, 6.2, -3.2 mV | 2.4, 60.6, 5.9, -3.1 mV | 99.5 mV | 101.1 mV | 1.54% | -1 ps |
| ff | 4 | 0 | 0 | 16 | 0, 0, 0, 0 | 0.7, 51.7, -0.4, -0.1 mV | 0.6, 51.4, -0.3, -0.3 mV | 84.7 mV | 84.5 mV | 0.22% | +1 ps |

The lane's eye peak is where its inner eye is widest when the sampling instants are moved by up to half a UI, against the model's phase. Before the gain cells were degenerated, the stage's gain rose at data swing and the lane's h1 at tt was 18 mV against the model's 1.5 mV, so tap 1 trained too low and the lane's eye peaked 12 ps late (doc/notes/gain_cell-expansion.rst). The CTLE takes its input at the pad, and each code bit shunts its input divider as it lowers the zero, so a higher code trades low-frequency gain for boost and training stops inside the code range (own row `ctle_trained_below_top`). The second post-cursor is negative at every corner, so tap 2 takes either sign: a static bit, `tap2_neg`, swaps the decision that drives it through transmission gates in `dfe_half` (doc/notes/dfe-tap2-sign.rst). With the signed tap the model's widest eye moves to CTLE code 5 at tt and ss, where the logic trains tap 2 to -12 and -18 against an h2 of -7.8 and -11.6 mV. At ff the code stays 4 and h2 is -0.1 mV, less than half a step, so tap 2 trains to 0. The lane's fit leaves 0.03, 0.73 and 0.28 mV of h2 after the tap at tt, ss and ff (own row `h2_cancelled`), and its eye is 114.8, 118.5 and 84.5 mV with 0 errors (lane bench, hand runs at each corner after the CI run above). The largest gap between the lane's h(-1), h0 and h1 and the model's is 1.27, 0.52 and 0.29 mV at tt, ss and ff (`cursor_gap_mv`, own row `cursor_agreement`). The block simulations put the data slicer's offset at -0.078, -0.150 and -0.154 mV at tt, ss and ff, with every input tried after a lead of the other sign (kalvex/slicer.py), and no trim moves at any corner. The slicer's grid search before that change gave -0.75 mV at ss, where a small input left the latch holding its previous decision, and trimmed the odd slicers by one code there (doc/notes/slicer-sensitivity-search.rst).

The plots come from the folders of the CI run of 651974d, each drawn by its script in doc/plots, except the routed logic, whose picture is from an earlier run of the same RTL because the CI's flow folder keeps no final layout: the eye of the transistor lane at tt (doc/plots/lane_eye_tt.png, below), the model's bathtub at ss (bathtub_ss.png), the training trace at ss (training_ss.png, training again on the parameters of that budget run), the margin scan against the model's error probability at ss (scan_ss.png), the gain stage's response with and without its varactors at ss (gainstage_ss.png) and the routed logic (flow_layout.png). The channel's loss, from the channel model, is in channel_loss.png.

![Eye at the summer output, transistor lane at tt](doc/plots/lane_eye_tt.png)

### Wire loads

No analog block is drawn on ASAP7, so every wire load is doubled instead. The `wireload` bench runs the lane and the budget at ss with `wirescale` 2 in CI, and its rows above hold them to the limits of the locked rows. `make wireload` runs the lane, budget, dfe and gainstage benches at ss at both scales and writes doc/wireload.md. Its last run, by hand on the cells of the CI run, gave no error at either scale, a lane eye of 101.1 and 94.1 mV, a vertical margin of 58.7 and 54.0 mV, a timing margin of 0.638 and 0.619 UI, a first-tap loop of 0.718 and 0.892 UI, and a gain-stage bandwidth of 15.6 and 13.6 GHz. The eyes at ss at both scales are doc/plots/lane_eye_ss.png and lane_eye_ss_wirescale2.png. The repairs that doubled loads called for (the clock buffer's settling and the StrongARM's output drivers) are in the design review table.

### 16 Gb/s

The `lane16` bench runs the same lane at 16 Gb/s at tt, with the bench clock at 8 GHz and the block simulations, the model and the training at that rate (`make lane16`). In the CI run it made no error in 254 compared bits, with an eye of 84.2 mV, trained CTLE code 4 and tap 1 at 1. The model's eye is 3.00% from the lane's there, its h(-1), h0 and h1 are within 1.15 mV of the lane's fit, and the lane's eye peaks 1 ps before the model's phase. The own row `lane16_model_agreement` holds the model within 5% of the lane at that rate, and `cursor_agreement`, `eye_peak_phase` and `model_agreement_close` hold its cursors within 3 mV, its phase within 3 ps and its eye within 5% at 12.5 Gb/s at every corner.

### Noise

The lane bench runs an ngspice noise analysis of the channel, the termination, the CTLE at the trained code, the gain stage and both summers with their slicers, with the sparse solver because KLU breaks the noise analysis, and integrates the density at the even summer's output from 1 MHz to 1 THz (kalvex/noise.py). It prints the rms noise, each block's share of its power and the model's trained main cursor over it, which the own row `main_cursor_over_noise` holds at 50 or more. The analysis costs about one CPU second. In the CI run the noise is 2.08, 1.94 and 2.18 mV rms at tt, ss and ff and the ratio 31.7, 30.9 and 23.7, so the row is missed and stands on the pending list. The first gain cell makes about 45% of the noise power, the summers about a fifth, and the second gain cell and the CTLE about a sixth each. The CTLE now takes its input at the pad, but the gain stage's linear range caps the main cursor that it may pass on, so the ratio did not rise (doc/notes/ctle-pad-input.rst and noise-main-cursor.rst). Three attempts on the first gain cell raised it to at most 37.2 at tt, and only by adding gain that the stage's linear range could not take at ss (doc/notes/gain_cell-noise.rst).

The budget bench runs its own noise and jitter analyses at each corner, since benches share no results, and holds the model's margins a second time with them. The front end's noise is the lane's analysis above, at the budget's trained CTLE code. The data slicer's input-referred noise comes from eight StrongARMs on one slicer_trim and rx_bias, each driven through 200 Ω by a seeded noise sequence shaped like the StrongARM's own input-referred density (a noise analysis with the clock high and the integrating nodes held at vdd/2, doc/notes/strongarm-noise-operating-point.rst), with 128 decisions at each of six levels around the offset and a probit fit whose standard error is printed (kalvex/slicer_noise.py). The clock jitter is each clk_buf stage's own output noise at its crossing (the two differential stages balanced, each inverter held at vdd/2) over the slew there, stages in quadrature, the worse of ck0 and ck180 (kalvex/clock_jitter.py and doc/notes/clk_buf-noise-operating-point.rst). The front end and the slicer add in quadrature, and the model takes each noise and jitter figure or the specification's 1.5 mV and 1 ps rms, whichever is larger. The locked margin rows keep the specification's figures, and the own rows `vertical_margin_sim_noise` and `timing_margin_sim_jitter` hold the margins with the simulated ones to the same limits.

| Figure | tt | ss | ff | ss, doubled wire loads |
| --- | --- | --- | --- | --- |
| Front-end noise at the summer output (mV rms) | 2.080 | 1.944 | 2.184 | 1.733 |
| Slicer input-referred noise (mV rms) | 1.171 ± 0.075 | 1.440 ± 0.087 | 1.254 ± 0.094 | 1.625 ± 0.104 |
| Noise in quadrature (mV rms) | 2.387 | 2.419 | 2.518 | 2.376 |
| Clock jitter, worse phase (ps rms) | 0.111 | 0.149 | 0.127 | 0.157 |
| Vertical margin, specification's noise and jitter (mV) | 62.27 | 57.97 | 42.57 | 53.30 |
| Vertical margin, simulated noise and jitter (mV) | 50.20 | 47.12 | 28.34 | 42.90 |
| Timing margin, specification's noise and jitter (UI) | 0.616 | 0.635 | 0.607 | 0.616 |
| Timing margin, simulated noise and jitter (UI) | 0.567 | 0.571 | 0.517 | 0.552 |
| CPU seconds of the three analyses | 69.8 | 56.1 | 60.0 | 74.4 |

The figures are from the CI run of f980ded, whose eight benches ran at once, so the CPU seconds are above the 48 to 52 s of hand runs on a quieter machine. The CI run of 651974d gave the same noise, jitter and margins, with the three analyses taking 60.8, 52.6 and 57.2 CPU seconds at tt, ss and ff. The simulated jitter is a tenth of the specification's 1 ps, so the timing margin moves only with the noise. The whole budget bench took 236.9, 200.7 and 241.9 CPU seconds at tt, ss and ff in the CI run of 651974d, against 91 s before the noise analyses, the longer pulse window and the slicer's closer search were added.

### Crossed corners

`make crossings` runs the lane, gainstage, offset_loop, dfe and slicer benches at six crossings of process, supply, temperature and passives outside the locked corners, and writes doc/crossed_corners.rst. Its last run, by hand on commit 1f08344, when the gainstage bench still printed the offset loop's figures, made no lane error anywhere and met every dfe and slicer row. The lane's eye is 134.4, 61.1, 148.1, 64.6 and 190.3 mV at slow and cold, fast and hot, passives high, passives low and fast with passives high, but 40.2 mV with slow transistors and passives at ×0.8, where the passives put every zero of the CTLE 1.56 times higher and training takes its top code. Bit 2 of the CTLE code carries 105 fF a side so that the other low-passive crossings keep their eye, and a larger step takes the gain stage past its linear range at ss (doc/notes/ctle-low-passive-crossings.rst). The gain stage's PRBS7 output runs past its linear range at slow and cold, passives high and fast with passives high. At slow with passives low the gainstage bench now runs to its end (doc/notes/gainstage-plot-destroy.rst), and there the gain stage misses its gain, compression, offset loop gain, offset removed and tail headroom. At fast with passives high the dfe bench first missed its 15 mV overdrive by more than 1 mV, because its calibration assumed a linear summer, and it now reruns such a loop on a secant from its own samples (doc/notes/dfe-overdrive-calibration.rst). These misses stand on the pending list as `crossed_corners`.

### Logic layout

The `flow` bench runs the logic through the stock OpenROAD flow for ASAP7 (flow/) in CI, with ckdiv at 640 ps, a 5% derate and input delays on dout and eout from the transistor demux at the slow and fast corners, launched on the falling edge of ckdiv. Every flop runs on ckdiv, and the word logic on gated copies of it from the kit's integrated clock gate, which pulse on the edges that raise ckword, so the paths between word registers are two-cycle paths. ckword is a generated clock only at its port, where it times the register bus and the codes (doc/logic.rst, Clocks and reset). The bench routes the design, then times it with OpenSTA one corner at a time on the extracted parasitics. In the CI run it routed 14,216 cells with 1,481 flops and no violation, with a worst setup slack of 11.3 ps and hold slack of 31.8 ps at the slow corner, and 347.7 ps and 12.0 ps at the fast corner. The worst path at the slow corner is 8 cells deep. The `constraints` bench reads the same constraints on the synthesised netlist in about a minute, and its own rows hold ckdiv to 640 ps and the word clock to 1280 ps. The planted fault `flow_period` loosens ckdiv to 700 ps and fails the ckdiv row. The layout is doc/plots/flow_layout.png, drawn by doc/plots/plot_layout.py from the CI run's flow folder.

The flow took 1018 s of wall time and 3041 CPU seconds in the CI run of 651974d (1055 s in that of f980ded, its detailed route alone 35 CPU minutes on four threads), and it is the longest bench of CI. In the CI run of 44aead9 it took 832 s and 2598 CPU seconds, and beside the lanes in an earlier CI run 2666 s. Five attempts to shorten it, recorded in doc/notes/flow-run-time.rst, brought a run to 1,385 to 1,892 s but left too little hold slack at the outputs, so the flow keeps its earlier settings. The repairs that closed the word logic, and the failures on the way, are in doc/notes/flow-word-logic-timing.rst, flow-word-enable-fanout.rst, flow-adder-chains.rst and flow-run-time.rst.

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

## Sign-off

The project needs the `signoff` command. It runs every bench of signoff/kalvex.toml at the typical, slow and fast corners and holds each figure to the locked limits in signoff/kalvex.limits.toml, which are copied unchanged from the specification's lock. Only a run whose last line is SIGNOFF PASS is signed off. Until every row is met, a run ends in SIGNOFF OPEN, and every row, cell, bench and fault that is not met or not built stands in signoff/pending with its reason. CI prints that list. The CI run above took 1715 s (28.6 minutes) of wall time on 8 cores, 1553 s of it in the specification's benches (the flow 1018 s of it), 38 s in the faults check and 104 s in the pytest tests, and 9,279 CPU seconds (9,059 s user, 220 s system, from `/usr/bin/time` around `.ci/run`), so it holds both the specification's 30 minutes and the 10,800 CPU seconds. The run of f980ded had taken 2307 s and 11,865 CPU seconds, and the dfe and demux decks at 1 ps steps and the two front-end faults on short benches of their own brought it down (doc/notes/ci-cpu-time.rst). It was not run on two cores, where the flow alone needs at least 3041 / 2 s, about 25 minutes, against its 100. The lane's CPU time depends on what runs beside it: 462, 416 and 470 CPU seconds at tt, ss and ff in that run, 522, 469 and 519 s in the CI run of f980ded with eight benches at once, 281, 270 and 287 s in the CI run of 44aead9, when the benches beside it were lighter, and 339 to 436 s at the crossings in two runs of `make crossings` with six lanes and up to four other simulations on 8 cores, block simulations, training and the noise analysis included.

## Cells

Each leaf cell is one xschem schematic in xschem/cells, drawn with the project's symbols in xschem/devices. Every device carries a comment with the reason for its size, every net an estimated wire load (`wirescale` scales them), and resistors and capacitors scale with the corner parameters `rscale` and `cscale`. The levels above the leaf cells are hand-written SPICE in spice/.

| Cell | Function |
|---|---|
| `rx_term` | 50 Ω per side to a decoupled centre tap at 0.86 VDD, 150 fF of pad and ESD per side, and 40 Ω secondary ESD resistors from the pads to the CTLE |
| `rx_bias` | reference current vbg / 20 kΩ, mirrored into one gate voltage per block, and a constant-gm beta multiplier with start-up that gives half of the gain cells' bias, so their gain follows the passives in part |
| `ctle` | input divider at the pad whose bypass capacitors pass the whole pad swing above about 1 GHz, then a source-degenerated pair; each bit of the 3-bit code shunts the divider as it adds degeneration capacitance (15, 30 and 105 fF a side), so a higher code lowers the zero and the low-frequency gain together and training stops inside the range; a dummy pair takes the current during `cal` |
| `gain_cell` | active-feedback cell whose input and feedback pairs are degenerated on split tails, so its gain neither expands nor compresses at data swing, with 80-fin cross-coupled varactor pairs across its second stage, which cancel a quarter of the first-stage node that sets the bandwidth |
| `doc` | active integrator of the offset loop (2 MΩ in, 10 pF Miller capacitor per side, two-stage amplifier) and its subtracting pair |
| `summer` | main pair degenerated to a gain of about 0.57, which leaves room above the largest trained main cursor within the error threshold's range, and two 6-bit tap DACs into one load pair whose cleared unit sources are switched off |
| `strongarm` | StrongARM latch with a reference pair, an SR latch and buffered output drivers for the tap load |
| `slicer_ref` | the error slicer's reference: signed trim and threshold DACs into a resistor pair on a common resistor that sets the common mode |
| `slicer_trim` | the data slicer's reference: the trim DAC of `slicer_ref` alone, with the same trim step and range and common mode |
| `clk_buf` | one differential receiver for both phases (two self-biased complementary pairs whose tails follow their outputs' common mode), then an inverter chain each for ck0 and ck180, with a spare inverter that gives ck180 the gate load of ck0, so ck180 follows ck0 by half a period on a skewed and unbalanced bench clock |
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

The `CAL_WAIT` reset value of 1,406,250 words is 1.8 ms at 12.5 Gb/s. The `cal_settling` bench sets `cal` on the CTLE, gain stage and loaded summers with the loop held at its state with `cal` released, and measures the time for the offset at the summer output to come within 1/e of its jump. It gave 93.1, 171.7 and 54.4 µs at tt, ss and ff for jumps of 8.3, 6.0 and 9.4 mV (`signoff sim` of `cal_settling` at each corner), within 7% of the loop's small-signal time constants of 87.9, 161 and 51.5 µs, because the integrator takes the sense through 2 MΩ into a node that its amplifier holds still, so nothing clips on the jump. The wait is therefore 10.5 settling constants at ss, which leaves under 0.01 mV of a 6 mV jump, and the own row `cal_wait_settling` holds it to at least five at every corner. Training and the logic bench divide the model's `loop_tau` by 100 for CPU time and the reset `CAL_WAIT` with it, so every bring-up on the model waits the reset value against the corner's own settling.

## Model

kalvex/model.py is the numpy model. kalvex/blocks.py runs the block simulations at a corner in ngspice and writes its parameters: the pulse response at the slicer input for every CTLE code with both summers on the gain stage, the signed tap steps, the threshold and trim steps at the slicer input (from the error slicer's decision points at full-scale codes), the slicer's offset and sensitivity, the AC coupling's and the offset loop's corners, the offset jump and settling when `cal` changes, the data left during `cal`, and the ck0 to ck180 spacing. The slicer's deck, its ngspice session and its searches, shared with the slicer and threshold benches, are in kalvex/slicer.py. The sensitivity search tries every input after a lead of the other sign and stops with an error when every input resolves. The model keeps post-cursors until the pulse's tail stays below 0.05 mV, at most 64 of them. The model picks the CTLE code and phase of the widest eye at 1e-12, and gives the peak-distortion eye, the statistical eye with 1.5 mV rms noise and 1 ps rms jitter, the bathtub, the margins and the wander. Its slicer view gives each bit's data and error decisions, bit by bit, to the logic benches. Every weight keeps the sign that it was measured with.

## Conventions

| Signal | Convention |
|---|---|
| Polarity | Every stage is non-inverting: a transmitted one arrives as inp > inn at the slicer and gives qp = 1. |
| Taps | The summer output is y = x − w1·s1 − w2·s2, with s = +1 when dXp is high, about 1.2 mV a step for tap 1 and 0.62 mV for tap 2. Tap 1 is unsigned, so it rests at 0 against a negative cursor. Tap 2 runs from −63 to 63, and a negative code sets tap2_neg, which gives w2 < 0. |
| Threshold | refp − refn is the slicer threshold. A positive threshold raises the decision point, so fewer ones. |
| Trim | A positive trim raises the decision point. trim5 set gives a negative trim, trim[4:0] about 2 mV a step at the slicer input. |
| Error threshold | thr[5:0] about 3 mV a step, negative with thr_neg set. |
| Words | dout and eout change on the falling edge of ckdiv and are captured on its rising edge, bit 0 earliest. |

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics and the project's device symbols |
| spice/ | hand-written levels above the leaf cells |
| channel/ | the channel netlist, generated by `python -m kalvex.channel` |
| benches/ | signoff benches; benches/blocks holds each cell's design deck, run by `make sim DECK=... CORNER=...` |
| kalvex/ | channel model, numpy model, block simulations, training, PRBS, measurement code, the ngspice runner, and the generators of doc/wireload.md and doc/datasheet.md |
| rtl/ | the logic, one SystemVerilog module a file |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review table, notes on each design failure, the plots, and the generated doc/wireload.md and doc/datasheet.md |
| tests/ | pytest tests, and tests/logic with the cocotb and Icarus benches of the logic; tests/cases holds inputs the project writes itself |
