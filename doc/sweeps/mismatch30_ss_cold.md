| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Per-cycle offset under mismatch, mean plus and minus three sigma, before trim | at least -100, at most 100 | -58.6 | nA | ss_cold, 3sigma of 30 samples | -58.6 | 58.01 | met on the schematic |
