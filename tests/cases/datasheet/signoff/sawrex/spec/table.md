| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 at 16 Gb/s, errors at the CML 1:2 outputs, with the extracted sampler bank | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| eye height at the sampler inputs, on transistors | at least 70 | 91.5 | mVppd | ss | 91.5 | 91.5 | met on the schematic |
| differential return loss, worst from 50 MHz to 8 GHz, on transistors | at least 8 | 9.25 | dB | ss | 9.25 | 12.75 | met on the schematic |
| worst data-sampler offset after the successive-approximation trim, mismatch bench | at most 5 | 2.5 | mV | tt | 1.25 | 2.5 | met on the schematic |
| peak voltage between any two terminals of every sg13_lv device over every transient of the demux bench | at most 1.32 | 1.4 | V | tt | 1.33 | 1.4 | missed on the schematic |
| model timing margin at 1e-12, CDR jitter included | at least 0.22 | 0.55 | UI | tt | 0.55 | 0.55 | met on the schematic (stretch) |
