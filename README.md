# Kalvex

Kalvex is the host-side NRZ receiver lane of an optical module's retimer. It receives 12.5 Gb/s data through a host board trace and the module edge connector, equalizes it with a source-degenerated CTLE, an inductorless two-cell gain stage and a two-tap DFE, and samples it at half rate with StrongARM slicers. The design is pre-layout, at transistor level on the ASAP7 predictive kit (low-threshold FinFETs, 0.70 V ±5%, 0 to 95 °C).

The gain stage sets the design apart. Each of its two cells is an active-feedback amplifier whose bandwidth is widened by negative Miller capacitance from cross-coupled MOS varactor pairs, after section 2.1 of "Design of 15 Gb/s inductorless limiting amplifier with RSSI and LOS indication in 65nm CMOS" (High Technology Letters, 2014). A DC-offset-cancellation loop senses the stage output through a DC amplifier and an RC low-pass and subtracts the offset at the stage input, after section 2.3 of the same paper.

```
bench TX      channel           rx_term    ctle      gain stage                      dfe_half x2           demux x2
PRBS7 -----> RLGC, 100 nF ---> 50 ohm --> 3-bit --> gain_cell -> gain_cell ------> summer, data and --> 2:8 data  --> dout[7:0]
450 mVppd    14.25 dB at        150 fF     code         ^                   |       error strongarm,     2:8 error --> eout[7:0]
50 ohm       6.25 GHz           per pad                 +----- doc <--------+       slicer_ref x2
bench clock 6.25 GHz ---> clk_buf ---> ck0, ck180 ---> slicers, demux, clk_div ---> ck2, ck4, ckdiv
```

## Results

All figures are from ngspice on the schematics, pre-layout with estimated wire loads, in the whole `signoff run` that `bash .ci/run` made on a clean clone of this repository (SIGNOFF OPEN, 12 of 31 specification items met, the rest pending). The lane figures count errors over the bits simulated (20 settling bits, then 254 compared bits of PRBS7 through the channel), with ngspice's devices noiseless in transient, so they prove no low error rate.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 errors at 12.5 Gb/s (transistor lane) | 0 | 0 in 254 bits | 0 in 254 bits | 0 in 254 bits |
| Inner eye at the data slicer input | ≥ 60 mV | 274.6 mV | 148.0 mV | 271.9 mV |
| Energy, clock buffers included | ≤ 1.5 pJ/bit at tt | 0.79 pJ/bit | 0.62 pJ/bit | 1.04 pJ/bit |
| Error-slicer ones on a data zero (own row) | 0 | 0 of 128 | 0 of 98 | 0 of 128 |
| Channel loss at 6.25 GHz | 14.0 to 14.5 dB | 14.25 dB | | |
| Differential return loss to 6.25 GHz | ≤ −10 dB | −16.0 dB | −13.0 dB | −16.0 dB |
| Gain stage gain, loaded by both summers | ≥ 7 dB | 9.00 dB | 7.18 dB | 9.43 dB |
| Gain stage −3 dB bandwidth | ≥ 8 GHz | 50.1 GHz | 34.7 GHz | 65.4 GHz |
| Gain stage output 1 dB compression | ≥ 500 mVppd | 621 mVppd | 561 mVppd | 642 mVppd |
| Varactor bandwidth widening (stretch, unmet) | ≥ 25% | 1.2% | 1.3% | 1.0% |
| Offset loop gain | ≥ 20 | 108 | 41 | 148 |
| Offset loop closed-loop corner | < 4 kHz | 1.7 kHz | 0.45 kHz | 3.6 kHz |

The codes of the lane come from the bench's own estimate on the transistor pulse response at each corner: the CTLE code whose eye after two ideal taps is widest, the taps rounded from the first two post-cursors, and the error threshold at half the data level. At tt it chose CTLE code 3, tap 1 at 2 and tap 2 at 0, with a main cursor of 170 mV at the summer output. Every other row of the specification is open and listed in signoff/pending with its reason: the slicer mismatch, threshold and first-tap loop benches, the numpy model and its margins, the logic and its flow.

![Eye at the summer output, transistor lane at tt](doc/plots/lane_eye_tt.png)

The eye above is from a `signoff sim signoff/kalvex.toml lane --corner tt` run of the same sources, which gave the same figures as the CI run, plotted by doc/plots/plot_eye.py. The channel's loss, from the channel model, is in doc/plots/channel_loss.png.

No figure is from the numpy model yet, because the model is not built.

## Use

Two commands do all the set-up (a Python venv from PyPI, the netlists from xschem) and then run:

```
make lane CORNER=tt     # the transistor lane at one corner, printing errors over bits simulated
bash .ci/run            # every test, then signoff run on signoff/kalvex.toml
```

`.ci/run` calls `make test`, the project's test command. The tools `ngspice`, `xschem` and `signoff` and the ASAP7 kit under `$PDK_ROOT` must be on the machine.

## Sign-off

The project needs the `signoff` command. It runs every bench of signoff/kalvex.toml at the typical, slow and fast corners and holds each figure to the locked limits in signoff/kalvex.limits.toml, which are copied unchanged from the specification's lock. Only a run whose last line is SIGNOFF PASS is signed off. Until every row is met, a run ends in SIGNOFF OPEN, and every row, cell, bench and fault that is not met or not built stands in signoff/pending with its reason. CI prints that list. A whole CI run took about 23 minutes on 8 cores, most of it the lane at its three corners (14 to 21 CPU minutes each).

## Cells

Each leaf cell is one xschem schematic in xschem/cells, drawn with the project's symbols in xschem/devices. Every device carries a comment with the reason for its size, every net an estimated wire load (`wirescale` scales them), and resistors and capacitors scale with the corner parameters `rscale` and `cscale`. The levels above the leaf cells are hand-written SPICE in spice/.

| Cell | Function |
|---|---|
| `rx_term` | 50 Ω per side to a decoupled 0.5 V centre tap, 150 fF of pad and ESD per side, 40 Ω secondary ESD resistors |
| `rx_bias` | reference current vbg / 20 kΩ, mirrored into one gate voltage per block |
| `ctle` | source-degenerated pair with a 3-bit code, and a dummy pair that takes the current during `cal` |
| `gain_cell` | active-feedback cell with cross-coupled varactor pairs |
| `doc` | DC amplifier, RC low-pass and subtracting pair of the offset loop |
| `summer` | main pair and two 6-bit tap DACs into one load pair |
| `strongarm` | StrongARM latch with a reference pair and an SR latch |
| `slicer_ref` | signed trim and threshold DACs into a resistor pair |
| `clk_buf` | self-biased receivers and inverter chains for ck0 and ck180 |
| `clk_div` | divide-by-2 and divide-by-4 with reset, clocking both demuxes |
| `demux` | 2:8 deserializer |

## Conventions

| Signal | Convention |
|---|---|
| Polarity | Every stage is non-inverting: a transmitted one arrives as inp > inn at the slicer and gives qp = 1. |
| Taps | The summer output is y = x − w1·s1 − w2·s2, with s = +1 when dXp is high, about 1.2 mV a step. |
| Threshold | refp − refn is the slicer threshold. A positive threshold raises the decision point, so fewer ones. |
| Trim | trim5 set gives a negative trim, trim[4:0] about 1 mV a step. |
| Error threshold | thr[5:0] about 3 mV a step, negative with thr_neg set. |
| Words | dout and eout change on the falling edge of ckdiv and are captured on its rising edge, bit 0 earliest. |

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics and the project's device symbols |
| spice/ | hand-written levels above the leaf cells |
| channel/ | the channel netlist, generated by `python -m kalvex.channel` |
| benches/ | signoff benches; benches/blocks holds each cell's design deck, run by `make sim DECK=... CORNER=...` |
| kalvex/ | channel model, PRBS, measurement code and the ngspice runner |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review table, notes on each design failure and the plots |
| tests/ | pytest tests; tests/cases holds inputs the project writes itself |
