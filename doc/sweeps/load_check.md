| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Step integration at typical: worst increment error | at most 5 | 0.13031 | % | tt | 0.13031 | 0.13031 | met on the schematic |
| Step integration at every corner: worst increment error | at most 5 | 0.13031 | % | tt | 0.13031 | 0.13031 | met on the schematic |
| Leak: change over 50 zero-input clocks after 8 clocks of 1 uA, less a zero-input run | at most 0.4 | 0.080244 | uA | tt | 0.080244 | 0.080244 | met on the schematic |
| Summing-node input resistance a side, from the leak records at 8 uA (design review R1) | at most 10 | 6.0555 | kohm | tt | 6.0555 | 6.0555 | met on the schematic |
| Step integration with a whole next cell as the load | at most 5 | 0.1405 | % | tt | 0.1405 | 0.1405 | met on the schematic |
| Leak with a whole next cell as the load | at most 0.4 | 0.057263 | uA | tt | 0.057263 | 0.057263 | met on the schematic |
