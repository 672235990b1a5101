| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest skew that still gives STROBE | at least 1.5, at most 3.5 | 1.4 | ns | slow | 1.4 | 1.8 | missed on the schematic |
| second current edge to STROBE | at most 2.5 | 2.7 | ns | slow | 1.89 | 2.7 | missed on the schematic |
| ONE threshold error after trim | at least -0.2, at most 0.2 | 0.09 | unit | slow temp=85 sample 1 | -0.03 | 0.09 | met on the schematic |
| ONE threshold error before trim | no limit | 0.3 | unit | slow temp=-20 sample 1 | -0.6 | 0.5 | measured on the schematic (stretch) |
| STROBE threshold error after trim | at least -0.2, at most 0.2 | 0.17 | unit | slow temp=85 sample 1 | 0.02 | 0.17 | met on the schematic |
| STROBE threshold error before trim | no limit | -0.3 | unit | slow temp=-20 sample 1 | -0.3 | 0.5 | measured on the schematic (stretch) |
| main TIA | at least 55 | 76.2 | deg | tt | 76.2 | 87.1 | met on the schematic |
| model against the transistors | at least -5, at most 5 |  | % |  |  |  | not measured |
| self-checking bench of the calibration logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| every pixel pulse | at least 2.375, at most 2.625 | 2.48 | ns | slow | 2.48 | 2.56 | met on the schematic |
