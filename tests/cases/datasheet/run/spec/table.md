| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Inner eye height at the data slicer input | at least 60 | 289.73 | mV | ss | 289.73 | 378.16 | met on the schematic |
| Energy per bit with clock buffers | at most 1.5 | 0.8 | pJ/bit | tt | 0.8 | 0.8 | met on the schematic |
| Model eye height against the transistor lane's | at most 20 | 9.89 | % | ff | 2.55 | 9.89 | met on the schematic |
| PRBS7 errors at 16 Gb/s (stretch) | at most 0 |  | errors |  |  |  | not measured (stretch) |
| Eye height at 1e-12 less 10 mV offset | at least 15 | 12.5 | mV | ss | 12.5 | 360.32 | missed on the schematic |
| Channel insertion loss at 6.25 GHz | at least 14, at most 14.5 | 14.25 | dB | tt | 14.25 | 14.25 | met on the schematic |
| Routing violations in the flow | at most 0 |  | violations |  |  |  | not measured |
| Error-slicer ones paired with a data zero | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
