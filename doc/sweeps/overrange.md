| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| After 150 % of full scale, the first clock after a dump that loads 1 uA: within 5 % of it | at most 50 | 0.74727 | nA | ff_hot | 0.039972 | 0.74727 | met on the schematic |
| After 150 % of full scale and a dump, the next two increments within 5 % of 1 uA | at most 5 | 0.26788 | % | ff_hot | 0.0064015 | 0.26788 | met on the schematic |
