| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Leak with 10 Mohm input sources in place of 1 Gohm (design review R1) | at most 0.4 | 0.36451 | uA | ff_hot | 0.13418 | 0.36451 | met on the schematic |
