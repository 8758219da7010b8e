| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Leak: change over 50 zero-input clocks after 8 clocks of 1 uA, less a zero-input run | at most 0.4 |  | uA |  |  |  | not measured |
| Summing-node input resistance a side, from the leak records at 8 uA (design review R1) | at most 10 |  | kohm |  |  |  | not measured |
| Leak as the locked row, at 3.6 V and -40 C, a crossing of the supply and temperature ranges that no locked corner holds | at most 0.4 |  | uA |  |  |  | not measured |
