<!-- written by make datasheet (python -m kalvex.datasheet) from one signoff run; edit the generator, not this file -->

# Kalvex datasheet

Kalvex is a 12.5 Gb/s half-rate NRZ receiver lane on the ASAP7 predictive kit, pre-layout at transistor level. The results and the supply currents below come from one whole sign-off run, named under Run. Schematic figures are ngspice on the schematics with estimated wire loads. Model figures are the numpy model on block simulations of the same corner, estimates that assume the specification's 1.5 mV rms noise at the slicer and 1 ps rms random jitter, except the rows that name the simulated noise and jitter, which take the larger of each corner's simulated figure and the specification's. Logic figures are the RTL in Verilator or Icarus. The lane counts errors over the bits that it compares, and ngspice's devices are noiseless in transient, so no low error rate is proven.

## Run

| Item | Value |
|---|---|
| Command | `signoff run signoff/kalvex.toml` |
| signoff | 1.6c |
| Commit | 5b2990bb608c608f40dc0a397e0220556e1dbbd5 |
| Tree | a clean clone, no file changed or added |
| Verdict | SIGNOFF OPEN |
| Rows met | 74 of 76, and 7 stretch rows |

| Bench | Corners | Command |
|---|---|---|
| `flow` | tt | `.venv/bin/python benches/flow.py` |
| `constraints` | tt | `.venv/bin/python benches/flow.py --synthesis` |
| `lane` | ff, ss, tt | `.venv/bin/python benches/lane.py` |
| `channel` | tt | `.venv/bin/python benches/channel.py` |
| `termination` | ff, ss, tt | `ngspice -b benches/termination.sp` |
| `ctle` | ff, ss, tt | `ngspice -b benches/blocks/ctle.sp` |
| `gainstage` | ff, ss, tt | `ngspice -b benches/gainstage.sp` |
| `offset_loop` | ff, ss, tt | `ngspice -b benches/offset_loop.sp` |
| `cal_settling` | ff, ss, tt | `.venv/bin/python benches/cal_settling.py` |
| `budget` | ff, ss, tt | `.venv/bin/python benches/budget.py` |
| `summer` | ff, ss, tt | `ngspice -b benches/blocks/summer.sp` |
| `logic` | tt | `.venv/bin/python benches/logic.py` |
| `reset` | tt | `.venv/bin/python benches/reset.py` |
| `scan` | ff, ss, tt | `.venv/bin/python benches/scan.py` |
| `slicer` | ff, ss, tt | `.venv/bin/python benches/slicer.py` |
| `threshold` | ff, ss, tt | `.venv/bin/python benches/threshold.py` |
| `dfe` | ff, ss, tt | `ngspice -b benches/dfe.sp` |
| `clock` | ff, ss, tt | `ngspice -b benches/blocks/clk_buf.sp` |
| `wireload` | ss | `.venv/bin/python benches/wireload.py` |
| `lane16` | tt | `.venv/bin/python benches/lane.py --rate 16e9` |
| `demux` | ff, ss, tt | `.venv/bin/python flow/launch_check.py` |

## Results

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

## Supply current by block

Every leaf cell instance in the transistor lane draws its supply through its own 0 V source, and each current is averaged over the compared bits of the lane at tt. A cell is charged with the current at its own supply pin, so the current of the offset loop's subtracting pair, whose drains sum into the CTLE load, is counted with `ctle`. Instances of one cell are summed. The cells' energies differ from the lane's by 0 %.

| Cell | Current (mA) | Energy (pJ/bit) | Share of the lane's energy |
|---|---|---|---|
| `rx_term` | 0.05 | 0.0028 | 0.4 % |
| `rx_bias` | 0.1513 | 0.00847 | 1.2 % |
| `ctle` | 2.231 | 0.125 | 17.7 % |
| `gain_cell` | 3.905 | 0.2187 | 31.0 % |
| `doc` | 0.0776 | 0.00435 | 0.6 % |
| `summer` | 4.113 | 0.2303 | 32.6 % |
| `strongarm` | 0.6108 | 0.0342 | 4.8 % |
| `slicer_ref` | 0.1509 | 0.00845 | 1.2 % |
| `slicer_trim` | 0.0735 | 0.00411 | 0.6 % |
| `clk_buf` | 0.885 | 0.04956 | 7.0 % |
| `clk_div` | 0.1254 | 0.00702 | 1.0 % |
| `demux` | 0.2285 | 0.0128 | 1.8 % |
| lane | 12.6 | 0.7057 | 100 % |

## Wire loads

The lane and the model's budget are run again by `make wireload` with every wire load doubled. The table is that of doc/wireload.md.

| Figure | From | Unit | wirescale 1 | wirescale 2 | Change |
|---|---|---|---|---|---|
| PRBS7 errors over the compared bits | schematic | errors | 0 | 0 | +0 |
| Bits compared after settling | schematic | bits | 254 | 254 | +0 |
| Inner eye height at the data slicer input | schematic | mV | 118.06 | 110.54 | -7.52 (-6.4%) |
| Model eye on the lane's bits and codes | model | mV | 117.01 | 111.94 | -5.07 (-4.3%) |
| Model eye height against the lane's | model against schematic | % | 0.89 | 1.27 | +0.38 |
| Energy per bit with clock buffers | schematic | pJ/bit | 0.5781 | 0.6204 | +0.0423 (+7.3%) |
| Error-slicer ones paired with a data zero | schematic | bits | 0 | 0 | +0 |
| Error-slicer ones in the compared window | schematic | bits | 128 | 128 | +0 |
| Vertical margin, eye at 1e-12 less 10 mV | model | mV | 80.59 | 74.03 | -6.56 (-8.1%) |
| Timing margin, eye width at 1e-12 | model | UI | 0.613 | 0.611 | -0.002 (-0.3%) |
| Eye height lost to PRBS31 wander | model | mV | 0.028 | 0.03 | +0.002 (+7.1%) |
| First-tap loop, 15 mV overdrive | schematic | UI | 0.71534 | 0.88301 | +0.1677 (+23.4%) |
| First-tap loop, 15 mV overdrive | schematic | ps | 57.227 | 70.641 | +13.41 (+23.4%) |
| Tap 1 settled before the other half's edge, worse clock | schematic | ps | 20.935 | 6.0027 | -14.93 (-71.3%) |
| Gain stage -3 dB bandwidth | schematic | GHz | 15.77 | 13.721 | -2.049 (-13.0%) |
| Gain stage low-frequency gain | schematic | dB | 8.8023 | 8.8023 | +8e-06 (+0.0%) |
| CTLE code | logic on the model |  | 5 | 4 | -1 |
| Tap 1 code | logic on the model |  | 0 | 2 | +2 |
| Tap 2 code | logic on the model |  | -18 | -15 | +3 |
| Data level code | logic on the model |  | 22 | 21 | -1 |
| Error threshold code | logic on the model |  | 11 | 10 | -1 |
| Trim de | logic on the model |  | 0 | 0 | +0 |
| Trim ee | logic on the model |  | 0 | 0 | +0 |
| Trim do | logic on the model |  | 0 | 0 | +0 |
| Trim eo | logic on the model |  | 0 | 0 | +0 |

## Ports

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

## Registers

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

## Pending

Every item that is not met or not built stands on the pending list with its reason, as it is at the time of writing.

| Item | Reason |
|---|---|
| `los_detector` | later work: loss-of-signal detector from full-wave rectifiers on the gain cells |
| `cdr` | later work: CDR with a phase interpolator and timing scan |
| `crossed_corners` | make crossings ran the lane, gainstage, dfe and slicer benches at the six crossings by hand on commit 1f08344 (doc/crossed_corners.rst). The lane made no error anywhere, with eyes of 134.4, 61.1, 148.1, 64.6, 40.2 and 190.3 mV at slow and cold, fast and hot, passives high, passives low, slow with passives low and fast with passives high. Slow with passives low misses 60 mV because training takes its top CTLE code there, and more boost at the top code takes the gain stage past its linear range at ss (three recorded attempts, doc/notes/ctle-low-passive-crossings.rst). The gain stage's PRBS7 output runs past its linear range at slow and cold, passives high and fast with passives high, with margins of -0.46, -4.5 and -7.7 dB against 1. At slow with passives low the gain stage gives 5.4 dB against 7, a 1 dB compression of 467 mVppd against 500, an offset loop gain of 18.8 against 20, 94.4% of the offset removed against 95 and a tail headroom of -26.9 mV (doc/notes/gainstage-plot-destroy.rst). Every dfe and slicer row is met, and the main cursor over the noise misses 50 at every crossing (kalvex:spec:main_cursor_over_noise). make crossings has not been run on the active integrator of the offset loop, the differential clk_buf, the trim-only data references or the signed tap 2, and neither the clock nor the cal_settling bench is among its benches. With the active integrator, hand runs of the offset_loop bench at the crossings give a loop gain of 21.8 and 94.87% of the offset removed at slow with passives low and 25.1 and 95.4% at fast and hot, with a settling constant after cal of at most 131 us. Single benches run on 141f5fe through the configuration that make crossings writes, and recorded whole under tests/cases/crossings, give the following. At passives high the lane makes no error with a 170.28 mV eye, but cursor_agreement misses with 8.70 mV against 3, because the lane's fitted h1 is 5.66 mV against the model's -3.04 mV and tap 1 trains to 0 (doc/notes/lane-passives-high-cursor-gap.rst). At slow with passives low the gain stage gives 5.38 dB, 467.1 mVppd and -26.90 mV of tail headroom, and the offset loop gives a gain of 21.82 with 94.87% of the offset removed. At slow and cold the lane and dfe decks find no operating point (clk_buf_slow_cold). |
| `demux_review` | demux and clk_div use the project's own static master-slave flops instead of the kit's standard cells that the architecture names, to save CPU time. That change has had no review of its own. |
| `strongarm_speed_ss` | The slicer takes 49.82 ps from the clock to both outputs at ss with 15 mV and the lane's loads, 33.99 ps to the latch and 15.83 ps through the SR latch (dfe bench in the CI run of 0d53b65). The strongarm design deck at ss gives 47.98 ps, and 49.08 ps at a 0.45 V common mode. The architecture's budget gives the decision 35 ps and the SR latch 10 ps, so the SR latch is 5.8 ps over its share. The timing plan in doc/timing.rst carries the measured 50 ps for the slicer as a whole, and the tap-1 loop still closes in 57.23 ps with 20.94 ps to spare before the other half's edge with ckinn early (own row tap1_loop_slack, CI run of 0d53b65). A faster SR latch is not built. |
| `ctle_peak_corners` | The trained CTLE code moves with the passives: code 3, 2 and 5 at tt, ss and ff, which peak at 12.5, 8.9 and 17.7 GHz (ctle bench, hand runs on the CTLE at the pad). Each code bit shunts the input divider as it lowers the zero, so the codes tilt the response, and every zero is an RC product that follows rscale times cscale. A code bit that tracks the passive spread is not built. |
| `gain_cell_common_mode` | The gain cell's output common mode is 0.534 V at tt, against the architecture's 0.45 to 0.50 V. With resistor loads it cannot go lower, because it is vdd less half of an I.R of 330 mV. |
| `strongarm_small_input_ss` | At ss, inputs of 0.5 mV and below (1 mV at a 0.45 V common mode) are unresolved 75 ps after the edge, so the outputs still hold the previous decision in that cycle (strongarm design deck). |
| `summer_main_pair_taps` | With both taps at full scale adding to the input and 450 mVppd out, the summer needs about 800 mVppd in at its gain of 0.57. Its main pair is then 35 mV below its saturation voltage at ss, and 54 mV below it with the ff models at 0.665 V and 95 degC (summer design deck). |
| `varactor_widening_stretch` | The varactors widen the gain stage by 28.1%, 21.6% and 32.4% at tt, ss and ff against cells with no varactors (CI run of 0d53b65), so the 25% stretch goal is missed at ss. The gain cell's input and feedback pairs are degenerated, and its varactors stay at 80 fins because 104 fins peaked the response by 1.2 to 1.5 dB (doc/notes/gain_cell-varactor-widening.rst). |
| `ci_time` | The whole CI run on a clean clone of a6bf902 with nothing else running took 2110 s (35.2 minutes) on 8 cores, 310 s over the specification's aim of 30 minutes, and 11,424 CPU seconds (user and system, /usr/bin/time around .ci/run), 624 s over the 10,800. Of the wall time, 1918 s went to the specification's benches, 55 s to the faults check and 116 s to pytest. The flow took 1181 s and 3,500 CPU seconds, and it started 736 s after the first bench, so it set the wall time. The run of 0d53b65 took 1929 s and 10,676 CPU seconds. Against it the slicer bench, unchanged, took 1,301 CPU seconds over three corners against 1,163, the lane 1,529 against 1,352 and the flow 3,500 against 3,206, so the CPU time moves by several hundred seconds with the load of the benches beside each other and the limit does not hold with a margin. CI has not been run on a machine with two cores, and the flow still repairs hold at both corners in one session with four threads whatever the machine has (review finding F8). |
| `flow_bench_relative_folder` | benches/flow.py run by hand with a relative SIGNOFF_DIR starts OpenSTA inside that folder on a script path that no longer resolves, so its timing step fails. signoff and CI give an absolute folder. The bench should resolve the folder before it starts the flow. |
| `kalvex:spec:main_cursor_over_noise` | The main cursor over the rms noise at the summer output is 31.3, 34.4 and 23.5 at tt, ss and ff against 50 (CI run of 0d53b65). The first gain cell makes about 45% of that noise and the summers about a fifth. The gain stage's linear range caps the main cursor that the CTLE may hand it, so the CTLE at the pad left the ratio near 30. Four recorded attempts on the CTLE's divider and codes reached at most 41.9 at tt while taking the gain stage past its linear range at ss (doc/notes/ctle-pad-input.rst). Three recorded attempts on the first gain cell (a wider input pair, smaller varactors, and a wider pair with smaller loads) reached 37.2 at tt only by adding gain that the linear margin could not take at ss, or 30.1, 31.0 and 22.5 with every row met (doc/notes/gain_cell-noise.rst). A gain cell with less noise of its own or a wider linear range is the next step. |
| `kalvex:spec:energy_close` | The lane takes 0.7057 pJ/bit at tt against 0.70 (CI run of 0d53b65). The differential clk_buf draws 0.885 mA, and tap 2, trained to -9 where it cancels h2, draws its unit sources, so the summers take 4.11 mA (doc/datasheet.md, Supply current by block). One attempt, the slicer references at reduced current, is recorded (doc/notes/slicer_ref-reduced-current.rst). The strongarm's current sets the tap-1 loop and the demux and divider draw switching current, so the next cut is in clk_buf's tails. |
| `review_f4` | The reset test does not check that every gated pulse after the divider's release falls on an edge that raises ckword. A planted fault that inverts the enable is not built yet (review finding F4). |
| `review_f5` | The logic bench drives the register bus at the fall of ckword, while the constraints assume 256 to 512 ps after the rise. One launch edge for both is not built yet (review finding F5). |
| `review_f8` | The logic's counts, tallies and settings are wider than their use, with 1,481 flops where about 950 would serve. The flow repairs hold at both corners in its clock-tree step with four threads whatever the machine has. Narrower logic and hold repaired one corner at a time are not built yet (review finding F8). |
| `constant_gm_share` | Only half of the gain cells' bias comes from the constant-gm core, and none of the CTLE's. A larger share took the first gain cell's input tails out of saturation at ss, where half leaves 3.4 mV of headroom, because constant gm raises the current 27% from 25 to 95 degC and the CTLE's output common mode, which sets those tails, moves with its current (doc/notes/rx_bias-constant-gm.rst). Gain cells with more headroom at 0.665 V and a CTLE whose output common mode is held apart from its current are not built. |
| `clk_buf_early_ckinn` | The own row clock_phase_spacing holds ckinn 3 ps late. With ckinn 3 ps early at the same two thirds of the swing, ck180 follows ck0 by 79.13, 78.12 and 79.86 ps at tt, ss and ff at the tap-1 steps of the dfe bench (signoff sim of dfe at each corner on a765023), against 80 ps, so ss is 1.9 ps short. The tap still settles 38.61, 20.94 and 49.25 ps before that edge (own row tap1_loop_slack, CI run of 0d53b65), with the same spacing in that run, and 5.94 ps before it at ss with every wire load doubled. A cell that holds both signs of skew is not built (doc/notes/clk_buf-phase-spacing.rst). |
| `clk_buf_runs` | make crossings has not been run on the differential clk_buf, so doc/crossed_corners.rst still reports the old cell at the six crossings. The clk_div design deck has not been run at ff, and hand runs at tt and ss give ck4 and ck2 periods of 640 and 320 ps. Every bench of signoff/kalvex.toml has run on the cell at tt, ss and ff. |
| `slicer_ref_crossing_eye` | The lane's eye at slow with passives low is 38.77 mV with the reduced slicer references against 40.18 mV on 651974d, where the crossing already misses 60 mV (crossed_corners). At tt, ss and ff the eye moves by at most 0.1 mV. Both figures are hand runs of signoff sim of lane at that crossing through the configuration that make crossings writes. The cause of the 1.4 mV is not yet found, and the reference's common mode at that crossing and the kickback of the slower error reference onto the summer output are to be checked. |
| `clk_buf_slow_cold` | At slow and cold (ss models, 0.665 V, 0 degC, passives x1.2) the clock bench gives a phase spacing error of 11.52 ps against 1, with ck180 68.47 ps after ck0 and duty cycles of 40.3% and 55.0% (signoff sim of clock at that crossing on 141f5fe). The dfe and lane decks find no operating point there, with source or gmin stepping, where commit 1f08344 met every dfe row and gave a 134.4 mV lane eye with the single-ended clk_buf. The cause is not yet found (doc/notes/clk_buf-slow-cold.rst). |
| `review_g3` | The listed miss large_main_cursor ends in ADAPT_TIMEOUT with the dead-input flag set, not as its note says, and the logic bench drops every failure of a listed case. A status for an input too strong for the threshold range, and a listed miss that asserts its own failure, are not built yet (review finding G3). |
| `review_g4` | A scan command outside READY is dropped while scan_done and the last SCAN_RESULT stand. Clearing scan_done on START and on an aborted scan, and a flag for a refused scan, are not built yet (review finding G4). |
| `review_g5` | The main cursor over the noise cannot reach 50 in the present gain plan, where the CTLE gives -13.5 dB at 100 MHz and -3.4 dB at 6.25 GHz at ss ahead of the first gain cell, which makes 46% of the noise. A gain plan with the gain ahead of the noise is not built yet (review finding G5, kalvex:spec:main_cursor_over_noise). |
| `review_g6` | At slow transistors with passives x0.8 the gain stage gives 5.38 dB against 7 and the lane's eye misses 60 mV, because half of the gain cells' bias is a voltage over a resistor. Gains set by ratios of like resistors or a bias wholly from the constant-gm core are not built yet (review finding G6, crossed_corners). |
| `review_g7` | The gain stage is 15.8 to 26.8 GHz wide against the 8 GHz row and the CTLE peaks at 8.9 to 17.7 GHz, so current buys bandwidth that the data does not need. Cells sized for the lane's bandwidth are not built yet (review finding G7, ctle_peak_corners). |
| `review_g8` | The lane's energy per bit leaves out the logic on the same die, which OpenSTA puts at 0.10 to 0.40 pJ/bit at tt on the synthesised netlist, and every clock gate opens on the word enable alone. The logic's power from the routed netlist, and clocking each module only in the states where it works, are not built yet (review finding G8). |
| `slicer_ref_trim_mismatch` | The error slicer's reference keeps its binary trim DAC, whose cells share the threshold DAC's unit gate at 0.11 uA a fin, so its trim steps under mismatch are not held as the data reference's are. No bench draws mismatch on the error reference, so its steps are not measured. Low-density trim cells there need a second unit reference and follower, about 10 uA more in each error reference, or a threshold DAC at the same density (doc/notes/slicer_trim-unit-mismatch.rst). |
