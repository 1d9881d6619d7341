# Kalvex

Kalvex is the host-side NRZ receiver lane of an optical module's retimer. It receives 12.5 Gb/s data through a host board trace and the module edge connector, equalizes it with a source-degenerated CTLE, an inductorless two-cell gain stage and a two-tap DFE, and samples it at half rate with StrongARM slicers. The design is pre-layout, at transistor level on the ASAP7 predictive kit (low-threshold FinFETs, 0.70 V ±5%, 0 to 95 °C).

The gain stage sets the design apart. Each of its two cells is an active-feedback amplifier whose bandwidth is widened by negative Miller capacitance from cross-coupled MOS varactor pairs, after section 2.1 of "Design of 15 Gb/s inductorless limiting amplifier with RSSI and LOS indication in 65nm CMOS" (High Technology Letters, 2014). A DC-offset-cancellation loop senses the stage output through a DC amplifier and an RC low-pass and subtracts the offset at the stage input, after section 2.3 of the same paper.

```
bench TX      channel           rx_term    ctle      gain stage                      dfe_half x2           demux x2
PRBS7 -----> RLGC, 100 nF ---> 50 ohm --> 3-bit --> gain_cell -> gain_cell ------> summer, data and --> 2:8 data  --> dout[7:0]
450 mVppd    14.25 dB at        150 fF     code         ^                   |       error strongarm,     2:8 error --> eout[7:0]
50 ohm       6.25 GHz           per pad                 +----- doc <--------+       slicer_ref x2
bench clock 6.25 GHz ---> clk_buf ---> ck0, ck180 ---> slicers, demux, clk_div ---> ck2, ck4, ckdiv
                                                                 kalvex_logic (rtl/) <--- dout, eout, ckdiv
```

The lane trains itself as the product will. Logic on the same die (`kalvex_logic`, synthesizable SystemVerilog) calibrates each slicer's offset with the CTLE's current steered into a dummy pair, adapts both DFE taps and the data level by sign-sign LMS, checks PRBS7 and PRBS31, and scans the vertical margin with the error slicer. A numpy model built from block simulations at each corner gives the statistical eye, the margins and the slicer decisions that the logic is trained on.

## Results

All figures are from the whole `signoff run` that `bash .ci/run` made on a clean clone of this repository, which ended in SIGNOFF OPEN with 27 of 35 specification items met and every other item on the pending list. "Schematic" figures are ngspice on the schematics, pre-layout with estimated wire loads. "Model" figures are the numpy model on block simulations of the same corner, estimates that assume 1.5 mV rms noise at the slicer and 1 ps rms random jitter. "Logic" figures are the RTL in Verilator or Icarus. The lane counts errors over the bits that it compares (20 settling bits, then 254 bits of PRBS7 through the channel), and ngspice's devices are noiseless in transient, so it proves no low error rate.

| Row | Limit | From | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| PRBS7 errors at 12.5 Gb/s, typical corner (transistors) | ≤ 0 errors | schematic | 0 errors |  |  | met |
| PRBS7 errors at 12.5 Gb/s at every corner (transistors) | ≤ 0 errors | schematic | 0 errors | 0 errors | 0 errors | met |
| Bits compared after settling, two PRBS7 periods (transistors) | ≥ 254 bits | schematic | 254 bits | 254 bits | 254 bits | met |
| Inner eye height at the data slicer input at the sampling instant (transistors) | ≥ 60 mV | schematic | 378 mV | 290 mV | 378 mV | met |
| Energy per bit with clock buffers (transistors) | ≤ 1.5 pJ/bit | schematic | 0.84 pJ/bit |  |  | met |
| Model eye height against the transistor lane's | ≤ 20 % | model against schematic | 8.04 % | 2.55 % | 9.89 % | met |
| PRBS7 errors at 16 Gb/s, typical corner (transistors, stretch) | ≤ 0 errors | schematic |  |  |  | stretch |
| Gain stage low-frequency gain, loaded by the summers | ≥ 7 dB | schematic | 10.24 dB | 8.215 dB | 10.76 dB | met |
| Gain stage -3 dB bandwidth, loaded by the summers | ≥ 8 GHz | schematic | 35.76 GHz | 23.77 GHz | 48.05 GHz | met |
| Gain stage output 1 dB compression | ≥ 500 mVppd | schematic | 626 mVppd | 568 mVppd | 647 mVppd | met |
| Bandwidth gained by the negative Miller varactors (stretch) | ≥ 25 % | schematic | 1.51 % | 1.419 % | 1.441 % | stretch |
| Worst differential return loss to 6.25 GHz, with pad and ESD capacitance | ≤ -10 dB | schematic | -16.01 dB | -13.03 dB | -15.97 dB | met |
| Channel differential insertion loss at 6.25 GHz, pads excluded | ≥ 14 and ≤ 14.5 dB | schematic | 14.25 dB |  |  | met |
| Worst residual offset at the slicer input after trim, over the mismatch run | ≤ 5 mV | schematic | 1.789 mV | 0.9815 mV | 1.64 mV | met |
| Seeded mismatch samples in the slicer run | ≥ 20 samples | schematic | 20 samples | 20 samples | 20 samples | met |
| Worst slicer offset before trim, over the mismatch run | printed  | schematic | 33.16 mV | 32.89 mV | 33.41 mV | stretch |
| Standard deviation of slicer offset before trim | printed  | schematic | 14.1 mV | 14.09 mV | 14.23 mV | stretch |
| Error-slicer threshold step, referred to the slicer input | ≥ 2.7 and ≤ 3.3 mV | schematic | 3.047 mV | 3.034 mV | 3.078 mV | met |
| Worst differential nonlinearity of the threshold DAC | ≤ 0.5 LSB | schematic | 0.0164 LSB | 0.0096 LSB | 0.0387 LSB | met |
| First-tap loop from sampling edge to 90% settling at the other summer, 15 mV overdrive | ≤ 1 UI | schematic | 0.5467 UI | 0.8165 UI | 0.3985 UI | met |
| Eye height at 1e-12 less 10 mV offset (model) | ≥ 15 mV | model | 329 mV | 203 mV | 360 mV | met |
| Eye width at 1e-12 (model) | ≥ 0.2 UI | model | 0.718 UI | 0.61 UI | 0.769 UI | met |
| Eye height at 1e-12 lost to PRBS31 wander from the offset loop, beyond that of the channel's AC coupling (model) | ≤ 1 mV | model | 0.593 mV | 0.289 mV | 0.763 mV | met |
| Scanned eye height, 1e5 bits a step, against the model's eye at 1e-5 | ≤ 2 steps | model and logic | 1.24 steps | 2.19 steps | 2.31 steps | open |
| Self-checking logic bench failures, loops closed around the model | ≤ 0 failures | logic on the model | 1 failures |  |  | open |
| Logic bench cases run, one with calibration out of range | ≥ 8 cases | logic on the model | 14 cases |  |  | met |
| Outputs unknown after reset | ≤ 0 outputs | logic | 0 outputs |  |  | met |
| Routing violations in the stock OpenROAD flow | ≤ 0 violations | layout of the logic |  |  |  | not built |
| Worst setup slack at the slow corner, 5% derate | ≥ 0 ps | layout of the logic |  |  |  | not built |
| Worst hold slack at the slow corner, 5% derate | ≥ 0 ps | layout of the logic |  |  |  | not built |
| Worst setup slack at the fast corner, 5% derate | ≥ 0 ps | layout of the logic |  |  |  | not built |
| Worst hold slack at the fast corner, 5% derate | ≥ 0 ps | layout of the logic |  |  |  | not built |
| On-chip variation derate applied in the flow's timing | ≥ 5 % | layout of the logic |  |  |  | not built |
| Error-slicer ones paired with a data zero after the demux (own row) | ≤ 0 bits | schematic | 0 bits | 0 bits | 0 bits | met |
| Error-slicer ones in the compared window, so the alignment check can fail (own row) | ≥ 20 bits | schematic | 128 bits | 128 bits | 128 bits | met |
| Offset loop gain, so the loop removes at least 95% of the stage's offset (own row) | ≥ 20  | schematic | 41.29 | 27.71 | 42.18 | met |
| Offset loop closed-loop corner, from the CTLE input to the stage output (own row) | ≤ 4 kHz | schematic | 2.022 kHz | 0.9565 kHz | 3.222 kHz | met |
| Worst tail VDS less its saturation voltage in the gain stage, up to the compression point (own row) | ≥ 0 mV | schematic | 71.88 mV | 37.85 mV | 105 mV | met |
| Mismatch samples whose offset lies beyond the trim range (own row) | ≤ 0 samples | schematic | 0 samples | 0 samples | 0 samples | met |

The open rows are on the pending list with their reasons. The scan reads its last clean code 1.3 to 1.6 steps below the model's eye at 1e-5 on average, so ss and ff exceed two steps. The logic bench keeps one listed miss, `large_main_cursor`, a main cursor beyond the error threshold's full scale. The lane shows the same problem at tt and ff, described below.

### Training

Each corner's `lane` run simulates the blocks, builds the model and trains the codes with the logic in Verilator on the model's slicer decisions: offset calibration with `cal` set, then sign-sign LMS on both taps and the data level, at the CTLE code of the model's widest eye. The transistor lane then runs with those codes, ck0 on the model's best phase and the error threshold at half the trained data level. The CI run trained these codes:

| Corner | CTLE | Tap 1 | Tap 2 | Data level | Trims | h0, h1, h2 at the slicer (model) | Model eye | Lane eye |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | 6 | 0 | 63, at full scale | 0, 0, 0, 0 | 251, 7.8, −13.7 mV | 408 mV | 378 mV |
| ss | 4 | 31 | 0 | 59 | 0, 0, 0, 0 | 194, 44.1, −9.5 mV | 297 mV | 290 mV |
| ff | 6 | 0 | 0 | 63, at full scale | 0, 0, 0, 0 | 249, −5.7, −16.4 mV | 416 mV | 378 mV |

The second post-cursor is negative at every corner and the taps are unsigned, so tap 2 rests at 0, and so does tap 1 at ff. The trims are 0 because the lane has no mismatch, and the slicer offset of the block simulations is within 0.2 mV. At tt and ff the main cursor (about 250 mV) is beyond the error threshold's full scale of 63 steps, so the data level pins at 63 and `STATUS` bit 8 is set. The lane's gain must come down before the data level and the margin scan can reach the eye's top at those corners. The training trace at ss is in doc/plots/training_ss.png and the model's bathtub at ss in doc/plots/bathtub_ss.png. Both come from a `signoff sim signoff/kalvex.toml budget --corner ss` run of the same sources, the trace from training by hand on the parameters that run wrote, as their titles say.

![Eye at the summer output, transistor lane at tt](doc/plots/lane_eye_tt.png)

The eye above is from a `signoff sim signoff/kalvex.toml lane --corner tt` run of the same sources, which gave the same figures as the CI run, plotted by doc/plots/plot_eye.py. The channel's loss, from the channel model, is in doc/plots/channel_loss.png.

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
| `make wireload CORNER=ss` | the lane, budget, dfe and gainstage benches at `wirescale` 1 and 2, and doc/wireload.md, the table of each figure's change |
| `make datasheet` | doc/datasheet.md from the report of the last whole `signoff run` and doc/wireload.md |
| `make lint` | Verilator's lint of the RTL |
| `make sim DECK=... CORNER=...` | one design deck of benches/blocks by hand |

`.ci/run` calls `make test`, the project's test command. The tools `ngspice`, `xschem`, `verilator`, `iverilog` and `signoff` and the ASAP7 kit under `$PDK_ROOT` must be on the machine.

## Sign-off

The project needs the `signoff` command. It runs every bench of signoff/kalvex.toml at the typical, slow and fast corners and holds each figure to the locked limits in signoff/kalvex.limits.toml, which are copied unchanged from the specification's lock. Only a run whose last line is SIGNOFF PASS is signed off. Until every row is met, a run ends in SIGNOFF OPEN, and every row, cell, bench and fault that is not met or not built stands in signoff/pending with its reason. CI prints that list. A whole CI run took about 15 minutes on 8 cores, most of it the lane at its three corners (about 12 CPU minutes each, block simulations and training included).

## Cells

Each leaf cell is one xschem schematic in xschem/cells, drawn with the project's symbols in xschem/devices. Every device carries a comment with the reason for its size, every net an estimated wire load (`wirescale` scales them), and resistors and capacitors scale with the corner parameters `rscale` and `cscale`. The levels above the leaf cells are hand-written SPICE in spice/.

| Cell | Function |
|---|---|
| `rx_term` | 50 Ω per side to a decoupled 0.5 V centre tap, 150 fF of pad and ESD per side, 40 Ω secondary ESD resistors |
| `rx_bias` | reference current vbg / 20 kΩ, mirrored into one gate voltage per block |
| `ctle` | source-degenerated pair with a 3-bit code, and a dummy pair that takes the current during `cal` |
| `gain_cell` | active-feedback cell with cross-coupled varactor pairs |
| `doc` | DC amplifier whose gain is set by a fin ratio, 56 MΩ and 60 pF low-pass per side, and subtracting pair of the offset loop |
| `summer` | main pair degenerated to a gain of about 0.57, so every CTLE code's main cursor stays within the error threshold's range, and two 6-bit tap DACs into one load pair; the cleared tap current goes to the supply |
| `strongarm` | StrongARM latch with a reference pair, an SR latch and buffered output drivers for the tap load |
| `slicer_ref` | signed trim and threshold DACs into a resistor pair |
| `clk_buf` | self-biased receivers and inverter chains for ck0 and ck180 |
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
| `tap1[5:0]`, `tap2[5:0]` | out | DFE tap codes, unsigned |
| `trim_de`, `trim_ee`, `trim_do`, `trim_eo` (each `[5:0]`) | out | slicer trims, sign and magnitude, bit 5 set for a negative trim |
| `thr[5:0]`, `thr_neg` | out | error-slicer threshold magnitude and sign |
| `cal` | out | steers the CTLE current into its dummy pair during offset calibration |
| `status[3:0]` | out | status code of the sequencer |
| `pattern[15:0]` | out | PRBS generator word, bit 0 earliest |

### Registers

Addresses are word addresses on the 32-bit bus. A write takes effect on the rising edge of `ckword` with `bus_we` high. Writing a register that is not listed has no effect, and reading one returns zero. Waits and time-outs count `ckword` cycles (1.28 ns).

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | `COMMAND` | W | 0 | bit 0 starts the bring-up, bit 1 starts a margin scan, bit 2 clears the PRBS checker and its counters, bit 3 flips one generator bit. Each bit acts for one cycle and reads as 0. |
| 0x01 | `CTLE` | RW | 0 | CTLE code in bits 2:0 |
| 0x02 | `PRBS_CONTROL` | RW | 0 | bit 0 selects PRBS31 (else PRBS7), bit 1 loops the generator into the checker |
| 0x03 | `BIAS_WAIT` | RW | 7,813 (10 µs) | wait after start, before `cal` is set |
| 0x04 | `CAL_WAIT` | RW | 1,406,250 (1.8 ms) | wait after setting `cal` and again after releasing it |
| 0x05 | `CAL_WINDOW` | RW | 256 | words counted at each trim trial |
| 0x06 | `CAL_TIMEOUT` | RW | 65,536 | longest trim search |
| 0x07 | `LMS_STEP` | RW | 64 | net votes for one code step of a tap or the level, at most 262,144 |
| 0x08 | `LMS_SETTLE` | RW | 4,096 | words in one settling window of the adaptation |
| 0x09 | `ADAPT_TIMEOUT` | RW | 1,048,576 | longest adaptation |
| 0x0A | `LEVEL_INIT` | RW | 16 | data level at the start of adaptation, in threshold codes |
| 0x0B | `SCAN_BITS` | RW | 100,000 | bits counted at each scan step |
| 0x10 | `STATUS` | R | 0 | bits 3:0 status code, bit 4 ready, bit 5 scan running, bit 6 scan done, bit 7 checker locked, bit 8 data level at full scale |
| 0x11 | `CAL_FLAGS` | R | 0 | out-of-range flags of `de`, `ee`, `do` and `eo` in bits 0 to 3 |
| 0x12 | `TRIMS` | R | 0 | trims of `de`, `ee`, `do` and `eo` in bits 5:0, 11:6, 17:12 and 23:18, as on the ports |
| 0x13 | `TAPS` | R | 0 | tap 1 in bits 5:0, tap 2 in bits 11:6, data level in bits 17:12 |
| 0x14 | `SCAN_RESULT` | R | 0 | last clean code above the centre in bits 5:0 and below it in bits 11:6, last code scanned above and below in bits 17:12 and 23:18 |
| 0x15 | `PRBS_ERRORS` | R | 0 | checker errors since the last clear, saturating |
| 0x16 | `PRBS_BITS` | R | 0 | bits compared since the last clear, saturating |
| 0x17 | `SCAN_MISSES_POS` | R | 0 | misses counted at the first missed code above the centre in bits 15:0 and at the code after it in bits 31:16, saturating |
| 0x18 | `SCAN_MISSES_NEG` | R | 0 | the same below the centre |
| 0x19 | `SCAN_MISSES_LAST` | R | 0 | misses at the last code scanned, above the centre in bits 15:0 and below it in bits 31:16, saturating |

The `CAL_WAIT` reset value is five of the slowest small-signal time constants of the offset loop, whose closed-loop corner is 0.45 kHz at the slow corner. The block simulations find the large-signal settling slower when `cal` switches (541 µs to 1/e of an 8.8 mV jump at ss), and against that the wait is 3.3 time constants, which leaves about 0.3 mV. A bench that scales the model's `loop_tau` down must scale `CAL_WAIT` in the same proportion.

## Model

kalvex/model.py is the numpy model. kalvex/blocks.py runs the block simulations at a corner in ngspice and writes its parameters: the pulse response at the slicer input for every CTLE code, the signed tap, threshold and trim steps, the slicer's offset and sensitivity, the AC coupling's and the offset loop's corners, the offset jump and settling when `cal` changes, the data left during `cal`, and the ck0 to ck180 spacing. The model picks the CTLE code and phase of the widest eye at 1e-12, and gives the peak-distortion eye, the statistical eye with 1.5 mV rms noise and 1 ps rms jitter, the bathtub, the margins and the wander. Its slicer view gives each bit's data and error decisions, bit by bit, to the logic benches. Every weight keeps the sign that it was measured with.

## Conventions

| Signal | Convention |
|---|---|
| Polarity | Every stage is non-inverting: a transmitted one arrives as inp > inn at the slicer and gives qp = 1. |
| Taps | The summer output is y = x − w1·s1 − w2·s2, with s = +1 when dXp is high, about 1.2 mV a step for tap 1 and 0.62 mV for tap 2. The taps are unsigned, so a tap whose cursor is negative rests at 0. |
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
| kalvex/ | channel model, numpy model, block simulations, training, PRBS, measurement code and the ngspice runner |
| rtl/ | the logic, one SystemVerilog module a file |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review table, notes on each design failure and the plots |
| tests/ | pytest tests, and tests/logic with the cocotb and Icarus benches of the logic; tests/cases holds inputs the project writes itself |
