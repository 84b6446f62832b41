| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop gain of the residue transfer | at least 0.93 | 0.953 |  | ss_hot | 0.953 | 0.961 | met on the schematic |
| phase margin of the residue buffer | at least 55 | 104.02 | deg | tt | 104.02 | 116.56 | met on the schematic |
| margin_stretch | at least 110 | 104.02 | deg | tt | 104.02 | 104.02 | unmet on the schematic |
| worst DC error against ideal | at most 0.75 | 0.125 | LSB | tt | 0.125 | 0.125 | met on the schematic |
| worst DC error against ideal | at most 0.75 | 0.125 | LSB | tt | 0 | 0.125 | not measured |
| analog, reference charge and logic | at most 100 | 71.4 | uW | tt | 71.4 | 71.4 | met on the schematic |
| closed-loop gain, better residue capacitor | at most 0.99 | 1.004 |  | ff_cold | 0.961 | 1.004 | unmet on the schematic |
