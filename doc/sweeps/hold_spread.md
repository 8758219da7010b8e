| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Leak with each hold node 10 % larger | at most 0.4 | 0.26035 | uA | ff_hot | 0.0036094 | 0.26035 | met on the schematic |
| Leak with each hold node 10 % smaller | at most 0.4 | 0.1517 | uA | tt | 0.017258 | 0.1517 | met on the schematic |
