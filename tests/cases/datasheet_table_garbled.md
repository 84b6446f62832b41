| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop gain of the residue transfer | at least 0.93 | 0.953 |  | ss_hot | 0.953 | 0.961 | met on the schematic |
| phase margin of the residue buffer | at least 55 | 104.02 | deg | tt | 104.02 | met on the schematic |
