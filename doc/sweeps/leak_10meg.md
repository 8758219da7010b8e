| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Leak with 10 Mohm input sources in place of 1 Gohm (design review R1) | at most 0.4 | 0.16105 | uA | tt | 0.16105 | 0.16105 | met on the schematic |
