| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Step integration at typical: worst increment error | at most 5 | 0.17415 | % | tt | 0.17415 | 0.17415 | met on the schematic |
| Step integration at every corner: worst increment error | at most 5 | 0.17415 | % | tt | 0.17415 | 0.17415 | met on the schematic |
| Leak: change over 50 zero-input clocks after 8 clocks of 1 uA, less a zero-input run | at most 0.4 | 0.0055997 | uA | tt | 0.0055997 | 0.0055997 | met on the schematic |
| Summing-node input resistance a side, from the leak records at 8 uA (design review R1) | at most 10 | 6.1241 | kohm | tt | 6.1241 | 6.1241 | met on the schematic |
| Step integration with a whole next cell as the load | at most 5 | 0.14603 | % | tt | 0.14603 | 0.14603 | met on the schematic |
| Leak with a whole next cell as the load | at most 0.4 | 0.016939 | uA | tt | 0.016939 | 0.016939 | met on the schematic |
