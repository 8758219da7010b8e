| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error: half of (8 clocks of +1 uA minus 8 clocks of -1 uA) against 8 uA, before trim | at most 3 | 0.05663 | % | tt | 0.05663 | 0.05663 | met on the schematic |
| Held output after the gain bench's second dump, of a running 8 uA sum, with zero input (design review R6) | at most 20 | 0.0043584 | nA | tt | 0.0043584 | 0.0043584 | met on the schematic |
| Summing-node common mode against vcm through a dump and the clock after it (design review R7) | at most 50 | 43.172 | mV | tt | 43.172 | 43.172 | met on the schematic |
| Leak under mismatch: drift of a held 8 uA less that of a held 0 over 4 clocks, scaled to 50 clocks, every fixed-seed sample (design review R5, R11) | at most 0.4 | 0.19415 | uA | tt sample 9 | 0.0016041 | 0.19415 | met on the schematic |
| Gain error on each of 30 fixed-seed mismatch samples | at most 3 | 0.73206 | % | tt sample 6 | 0.032438 | 0.73206 | met on the schematic |
| Drift bench's leak figure on each of 30 fixed-seed mismatch samples | at most 0.4 | 0.19415 | uA | tt sample 9 | 0.0016041 | 0.19415 | met on the schematic |
